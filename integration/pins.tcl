set_io_pin_constraint -pin_names {clk reset_n pd ready} -region bottom:*
