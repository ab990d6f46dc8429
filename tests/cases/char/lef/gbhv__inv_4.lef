# LEF abstract of gbhv__inv_4 for the characteriser tests
VERSION 5.7 ;

MACRO gbhv__inv_4
  CLASS CORE ;
  SIZE 3.840 BY 4.070 ;
END gbhv__inv_4

END LIBRARY
