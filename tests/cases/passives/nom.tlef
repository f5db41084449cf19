# Made-up figures for birsa's tests, in the form of a technology LEF
LAYER li1
  TYPE ROUTING ;
  RESISTANCE RPERSQ 10.0 ;
END li1

LAYER mcon
  TYPE CUT ;
  RESISTANCE 5.0 ;
END mcon

LAYER met1
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.100 ;
END met1
