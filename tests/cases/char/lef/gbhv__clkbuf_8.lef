# LEF abstract of gbhv__clkbuf_8 for the characteriser tests
VERSION 5.7 ;

MACRO gbhv__clkbuf_8
  CLASS CORE ;
  SIZE 10.560 BY 4.070 ;
END gbhv__clkbuf_8

END LIBRARY
