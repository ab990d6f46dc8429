VERSION 5.8 ;

MACRO gbhv__inv_1
  CLASS CORE ;
  SIZE 1.440 BY 4.070 ;
  SITE gbhv ;
END gbhv__inv_1

MACRO gbhv__inv_4
  CLASS CORE ;
  SIZE 3.840 BY 4.070 ;
  SITE gbhv ;
END gbhv__inv_4

MACRO gbhv__clkbuf_8
  CLASS CORE ;
  SIZE 10.560 BY 4.070 ;
  SITE gbhv ;
END gbhv__clkbuf_8

MACRO gbhv__tap_2
  CLASS CORE WELLTAP ;
  SIZE 0.960 BY 4.070 ;
  SITE gbhv ;
END gbhv__tap_2

MACRO gbhv__fill_1
  CLASS CORE SPACER ;
  SIZE 0.480 BY 4.070 ;
  SITE gbhv ;
END gbhv__fill_1

END LIBRARY
