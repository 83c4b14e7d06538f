VERSION 5.8 ;
LAYER Metal3
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.103 ;
END Metal3
LAYER Metal5
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.103 ;
END Metal5
LAYER TopMetal1
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.021 ;
END TopMetal1
END LIBRARY
