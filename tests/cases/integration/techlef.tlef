UNITS
  DATABASE MICRONS 1000 ;
  RESISTANCE OHMS 1 ;
END UNITS

LAYER met2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  WIDTH 0.14 ;
  RESISTANCE RPERSQ 0.125 ;
END met2

LAYER via2
  TYPE CUT ;
  WIDTH 0.2 ;
  RESISTANCE 3.41 ;
END via2

LAYER met3
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  WIDTH 0.3 ;             # Met3 1
  RESISTANCE RPERSQ 0.047 ;
END met3

VIA M2M3_PR DEFAULT
  LAYER via2 ;
    RECT -0.1 -0.1 0.1 0.1 ;
  RESISTANCE 9.99 ;
END M2M3_PR
