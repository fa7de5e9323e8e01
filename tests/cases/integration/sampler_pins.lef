VERSION 5.7 ;
MACRO sampler
  CLASS BLOCK ;
  SIZE 169.000 BY 226.375 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 0.000 9.850 1.000 10.150 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 0.000 11.890 1.000 12.190 ;
    END
  END vss
  PIN inp
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.000 13.930 1.000 14.230 ;
    END
  END inp
  PIN inn
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.000 15.970 1.000 16.270 ;
    END
  END inn
  PIN vcm
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.000 18.010 1.000 18.310 ;
    END
  END vcm
  PIN outp
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.000 20.050 1.000 20.350 ;
    END
  END outp
  PIN outn
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.000 22.090 1.000 22.390 ;
    END
  END outn
  PIN clk
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met3 ;
        RECT 0.000 24.130 1.000 24.430 ;
    END
  END clk
  PIN pd
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 26.170 1.000 26.470 ;
    END
  END pd
  PIN ready
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 28.210 1.000 28.510 ;
    END
  END ready
END sampler
END LIBRARY
