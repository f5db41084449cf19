# Made-up figures for birsa's tests, in the form of a technology LEF
LAYER li1
  TYPE ROUTING ;
  RESISTANCE RPERSQ 13.0 ;
END li1

LAYER mcon
  TYPE CUT ;
  RESISTANCE 12.0 ;
END mcon

LAYER met1
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.120 ;
END met1
