VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cml_latch
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_latch 0 0 ;
  SIZE 45.12 BY 7.56 ;
END cml_latch
END LIBRARY
