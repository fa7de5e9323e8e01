place_macro -macro_name sampler_macro -location $::env(SAMPLER_ORIGIN) -orientation R0
