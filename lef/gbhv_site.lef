# LEF site of the gbhv row cells, written by gridbuffer
VERSION 5.7 ;

SITE gbhv
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.070 ;
END gbhv

END LIBRARY
