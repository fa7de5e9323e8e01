VERSION 5.7 ;
MACRO sampler
  CLASS BLOCK ;
  SIZE 169.000 BY 226.375 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
  END vss
  PIN inp
    DIRECTION INPUT ;
    USE ANALOG ;
  END inp
  PIN inn
    DIRECTION INPUT ;
    USE ANALOG ;
  END inn
  PIN vcm
    DIRECTION INPUT ;
    USE ANALOG ;
  END vcm
  PIN outp
    DIRECTION OUTPUT ;
    USE ANALOG ;
  END outp
  PIN outn
    DIRECTION OUTPUT ;
    USE ANALOG ;
  END outn
  PIN clk
    DIRECTION INPUT ;
    USE CLOCK ;
  END clk
  PIN pd
    DIRECTION INPUT ;
    USE SIGNAL ;
  END pd
  PIN ready
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END ready
END sampler
END LIBRARY
