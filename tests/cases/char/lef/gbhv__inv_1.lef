# LEF abstract of gbhv__inv_1 for the characteriser tests
VERSION 5.7 ;

MACRO gbhv__inv_1
  CLASS CORE ;
  SIZE 1.440 BY 4.070 ;
END gbhv__inv_1

END LIBRARY
