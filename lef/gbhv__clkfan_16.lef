# LEF abstract of gbhv__clkfan_16, written by gridbuffer from its layout
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gbhv__clkfan_16
  CLASS BLOCK ;
  FOREIGN gbhv__clkfan_16 ;
  ORIGIN 0.000 0.000 ;
  SIZE 48.960 BY 89.540 ;
  SYMMETRY X Y ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 42.965 0.600 43.365 ;
    END
  END CLK
  PIN CLKOUT[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 48.360 5.495 48.960 5.895 ;
    END
  END CLKOUT[0]
  PIN CLKOUT[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 48.360 6.535 48.960 6.935 ;
    END
  END CLKOUT[1]
  PIN CLKOUT[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 48.360 18.525 48.960 18.925 ;
    END
  END CLKOUT[2]
  PIN CLKOUT[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 48.360 17.485 48.960 17.885 ;
    END
  END CLKOUT[3]
  PIN CLKOUT[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 48.360 21.775 48.960 22.175 ;
    END
  END CLKOUT[4]
  PIN CLKOUT[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 48.360 22.815 48.960 23.215 ;
    END
  END CLKOUT[5]
  PIN CLKOUT[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 48.360 34.805 48.960 35.205 ;
    END
  END CLKOUT[6]
  PIN CLKOUT[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 48.360 33.765 48.960 34.165 ;
    END
  END CLKOUT[7]
  PIN CLKOUT[8]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 48.360 54.335 48.960 54.735 ;
    END
  END CLKOUT[8]
  PIN CLKOUT[9]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 48.360 55.375 48.960 55.775 ;
    END
  END CLKOUT[9]
  PIN CLKOUT[10]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 48.360 67.365 48.960 67.765 ;
    END
  END CLKOUT[10]
  PIN CLKOUT[11]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 48.360 66.325 48.960 66.725 ;
    END
  END CLKOUT[11]
  PIN CLKOUT[12]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 48.360 70.615 48.960 71.015 ;
    END
  END CLKOUT[12]
  PIN CLKOUT[13]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 48.360 71.655 48.960 72.055 ;
    END
  END CLKOUT[13]
  PIN CLKOUT[14]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 48.360 83.645 48.960 84.045 ;
    END
  END CLKOUT[14]
  PIN CLKOUT[15]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 48.360 82.605 48.960 83.005 ;
    END
  END CLKOUT[15]
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 4.480 3.270 5.480 86.270 ;
        RECT 42.680 3.270 43.680 86.270 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 3.180 3.270 4.180 86.270 ;
        RECT 43.980 3.270 44.980 86.270 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 2.880 3.985 46.080 85.555 ;
    LAYER met1 ;
      RECT 2.880 3.830 46.080 85.710 ;
    LAYER met2 ;
      RECT 3.180 3.270 4.180 86.270 ;
      RECT 4.480 3.270 5.480 86.270 ;
      RECT 5.780 3.270 6.780 86.270 ;
      RECT 42.680 3.270 43.680 86.270 ;
      RECT 43.980 3.270 44.980 86.270 ;
      RECT 10.340 4.835 11.110 5.155 ;
      RECT 23.775 4.835 24.145 5.155 ;
      RECT 24.815 4.835 25.185 5.155 ;
      RECT 37.850 4.835 38.620 5.155 ;
      RECT 23.810 5.155 24.110 5.535 ;
      RECT 24.850 5.155 25.150 6.575 ;
      RECT 23.775 5.535 24.145 5.855 ;
      RECT 24.295 6.315 24.665 6.635 ;
      RECT 24.815 6.575 25.185 6.895 ;
      RECT 24.330 6.635 24.630 11.125 ;
      RECT 19.255 10.045 19.625 10.365 ;
      RECT 19.290 10.365 19.590 12.050 ;
      RECT 24.295 11.125 24.665 11.445 ;
      RECT 24.330 11.445 24.630 12.975 ;
      RECT 1.300 12.010 1.700 28.690 ;
      RECT 19.255 12.050 19.625 12.370 ;
      RECT 19.290 12.370 19.590 14.055 ;
      RECT 24.295 12.975 24.665 13.295 ;
      RECT 24.330 13.295 24.630 17.785 ;
      RECT 19.255 14.055 19.625 14.375 ;
      RECT 24.815 17.525 25.185 17.845 ;
      RECT 24.295 17.785 24.665 18.105 ;
      RECT 24.850 17.845 25.150 19.265 ;
      RECT 23.775 18.565 24.145 18.885 ;
      RECT 23.810 18.885 24.110 19.265 ;
      RECT 10.340 19.265 11.110 19.585 ;
      RECT 23.775 19.265 24.145 19.585 ;
      RECT 24.815 19.265 25.185 19.585 ;
      RECT 37.850 19.265 38.620 19.585 ;
      RECT 0.500 20.150 0.900 69.390 ;
      RECT 10.340 21.115 11.110 21.435 ;
      RECT 23.775 21.115 24.145 21.435 ;
      RECT 24.815 21.115 25.185 21.435 ;
      RECT 37.850 21.115 38.620 21.435 ;
      RECT 23.810 21.435 24.110 21.815 ;
      RECT 24.850 21.435 25.150 22.855 ;
      RECT 23.775 21.815 24.145 22.135 ;
      RECT 24.295 22.595 24.665 22.915 ;
      RECT 24.815 22.855 25.185 23.175 ;
      RECT 24.330 22.915 24.630 27.405 ;
      RECT 19.255 26.325 19.625 26.645 ;
      RECT 19.290 26.645 19.590 28.330 ;
      RECT 24.295 27.405 24.665 27.725 ;
      RECT 24.330 27.725 24.630 29.255 ;
      RECT 19.255 28.330 19.625 28.650 ;
      RECT 19.290 28.650 19.590 30.335 ;
      RECT 24.295 29.255 24.665 29.575 ;
      RECT 24.330 29.575 24.630 34.065 ;
      RECT 19.255 30.335 19.625 30.655 ;
      RECT 24.815 33.805 25.185 34.125 ;
      RECT 24.295 34.065 24.665 34.385 ;
      RECT 24.850 34.125 25.150 35.545 ;
      RECT 23.775 34.845 24.145 35.165 ;
      RECT 23.810 35.165 24.110 35.545 ;
      RECT 10.340 35.545 11.110 35.865 ;
      RECT 23.775 35.545 24.145 35.865 ;
      RECT 24.815 35.545 25.185 35.865 ;
      RECT 37.850 35.545 38.620 35.865 ;
      RECT 10.375 42.605 10.745 43.325 ;
      RECT 19.255 42.605 19.625 43.325 ;
      RECT 24.295 43.685 24.665 44.005 ;
      RECT 24.330 44.005 24.630 44.610 ;
      RECT 24.295 44.610 24.665 44.930 ;
      RECT 10.340 53.675 11.110 53.995 ;
      RECT 23.775 53.675 24.145 53.995 ;
      RECT 24.815 53.675 25.185 53.995 ;
      RECT 37.850 53.675 38.620 53.995 ;
      RECT 23.810 53.995 24.110 54.375 ;
      RECT 24.850 53.995 25.150 55.415 ;
      RECT 23.775 54.375 24.145 54.695 ;
      RECT 24.295 55.155 24.665 55.475 ;
      RECT 24.815 55.415 25.185 55.735 ;
      RECT 24.330 55.475 24.630 59.965 ;
      RECT 19.255 58.885 19.625 59.205 ;
      RECT 19.290 59.205 19.590 60.890 ;
      RECT 24.295 59.965 24.665 60.285 ;
      RECT 24.330 60.285 24.630 61.815 ;
      RECT 1.300 60.850 1.700 77.530 ;
      RECT 19.255 60.890 19.625 61.210 ;
      RECT 19.290 61.210 19.590 62.895 ;
      RECT 24.295 61.815 24.665 62.135 ;
      RECT 24.330 62.135 24.630 66.625 ;
      RECT 19.255 62.895 19.625 63.215 ;
      RECT 24.815 66.365 25.185 66.685 ;
      RECT 24.295 66.625 24.665 66.945 ;
      RECT 24.850 66.685 25.150 68.105 ;
      RECT 23.775 67.405 24.145 67.725 ;
      RECT 23.810 67.725 24.110 68.105 ;
      RECT 10.340 68.105 11.110 68.425 ;
      RECT 23.775 68.105 24.145 68.425 ;
      RECT 24.815 68.105 25.185 68.425 ;
      RECT 37.850 68.105 38.620 68.425 ;
      RECT 10.340 69.955 11.110 70.275 ;
      RECT 23.775 69.955 24.145 70.275 ;
      RECT 24.815 69.955 25.185 70.275 ;
      RECT 37.850 69.955 38.620 70.275 ;
      RECT 23.810 70.275 24.110 70.655 ;
      RECT 24.850 70.275 25.150 71.695 ;
      RECT 23.775 70.655 24.145 70.975 ;
      RECT 24.295 71.435 24.665 71.755 ;
      RECT 24.815 71.695 25.185 72.015 ;
      RECT 24.330 71.755 24.630 76.245 ;
      RECT 19.255 75.165 19.625 75.485 ;
      RECT 19.290 75.485 19.590 77.170 ;
      RECT 24.295 76.245 24.665 76.565 ;
      RECT 24.330 76.565 24.630 78.095 ;
      RECT 19.255 77.170 19.625 77.490 ;
      RECT 19.290 77.490 19.590 79.175 ;
      RECT 24.295 78.095 24.665 78.415 ;
      RECT 24.330 78.415 24.630 82.905 ;
      RECT 19.255 79.175 19.625 79.495 ;
      RECT 24.815 82.645 25.185 82.965 ;
      RECT 24.295 82.905 24.665 83.225 ;
      RECT 24.850 82.965 25.150 84.385 ;
      RECT 23.775 83.685 24.145 84.005 ;
      RECT 23.810 84.005 24.110 84.385 ;
      RECT 10.340 84.385 11.110 84.705 ;
      RECT 23.775 84.385 24.145 84.705 ;
      RECT 24.815 84.385 25.185 84.705 ;
      RECT 37.850 84.385 38.620 84.705 ;
    LAYER met3 ;
      RECT 4.480 3.370 5.480 3.870 ;
      RECT 42.680 3.370 43.680 3.870 ;
      RECT 10.675 4.795 24.210 5.195 ;
      RECT 24.750 4.795 38.285 5.195 ;
      RECT 23.710 5.495 48.360 5.895 ;
      RECT 24.750 6.535 48.360 6.935 ;
      RECT 3.180 8.340 4.180 8.840 ;
      RECT 43.980 8.340 44.980 8.840 ;
      RECT 1.250 12.010 19.690 12.410 ;
      RECT 3.180 16.480 4.180 16.980 ;
      RECT 43.980 16.480 44.980 16.980 ;
      RECT 24.750 17.485 48.360 17.885 ;
      RECT 23.710 18.525 48.360 18.925 ;
      RECT 10.675 19.225 24.210 19.625 ;
      RECT 24.750 19.225 38.285 19.625 ;
      RECT 4.480 19.650 5.480 20.150 ;
      RECT 42.680 19.650 43.680 20.150 ;
      RECT 0.450 20.150 1.750 20.550 ;
      RECT 10.675 21.075 24.210 21.475 ;
      RECT 24.750 21.075 38.285 21.475 ;
      RECT 23.710 21.775 48.360 22.175 ;
      RECT 24.750 22.815 48.360 23.215 ;
      RECT 3.180 24.620 4.180 25.120 ;
      RECT 43.980 24.620 44.980 25.120 ;
      RECT 1.250 28.290 19.690 28.690 ;
      RECT 3.180 32.760 4.180 33.260 ;
      RECT 43.980 32.760 44.980 33.260 ;
      RECT 24.750 33.765 48.360 34.165 ;
      RECT 23.710 34.805 48.360 35.205 ;
      RECT 10.675 35.505 24.210 35.905 ;
      RECT 24.750 35.505 38.285 35.905 ;
      RECT 4.480 35.930 5.480 36.430 ;
      RECT 42.680 35.930 43.680 36.430 ;
      RECT 4.730 37.180 6.530 37.680 ;
      RECT 4.730 37.980 6.530 38.480 ;
      RECT 4.730 38.780 6.530 39.280 ;
      RECT 4.730 39.580 6.530 40.080 ;
      RECT 3.180 40.900 4.180 41.400 ;
      RECT 43.980 40.900 44.980 41.400 ;
      RECT -0.200 42.965 0.000 43.365 ;
      RECT 0.600 42.965 19.690 43.365 ;
      RECT 0.450 44.570 24.730 44.970 ;
      RECT 3.180 49.040 4.180 49.540 ;
      RECT 43.980 49.040 44.980 49.540 ;
      RECT 4.480 52.210 5.480 52.710 ;
      RECT 42.680 52.210 43.680 52.710 ;
      RECT 10.675 53.635 24.210 54.035 ;
      RECT 24.750 53.635 38.285 54.035 ;
      RECT 23.710 54.335 48.360 54.735 ;
      RECT 24.750 55.375 48.360 55.775 ;
      RECT 3.180 57.180 4.180 57.680 ;
      RECT 43.980 57.180 44.980 57.680 ;
      RECT 1.250 60.850 19.690 61.250 ;
      RECT 3.180 65.320 4.180 65.820 ;
      RECT 43.980 65.320 44.980 65.820 ;
      RECT 24.750 66.325 48.360 66.725 ;
      RECT 23.710 67.365 48.360 67.765 ;
      RECT 10.675 68.065 24.210 68.465 ;
      RECT 24.750 68.065 38.285 68.465 ;
      RECT 4.480 68.490 5.480 68.990 ;
      RECT 42.680 68.490 43.680 68.990 ;
      RECT 0.450 68.990 1.750 69.390 ;
      RECT 10.675 69.915 24.210 70.315 ;
      RECT 24.750 69.915 38.285 70.315 ;
      RECT 23.710 70.615 48.360 71.015 ;
      RECT 24.750 71.655 48.360 72.055 ;
      RECT 3.180 73.460 4.180 73.960 ;
      RECT 43.980 73.460 44.980 73.960 ;
      RECT 1.250 77.130 19.690 77.530 ;
      RECT 3.180 81.600 4.180 82.100 ;
      RECT 43.980 81.600 44.980 82.100 ;
      RECT 24.750 82.605 48.360 83.005 ;
      RECT 23.710 83.645 48.360 84.045 ;
      RECT 10.675 84.345 24.210 84.745 ;
      RECT 24.750 84.345 38.285 84.745 ;
      RECT 4.480 84.770 5.480 85.270 ;
      RECT 42.680 84.770 43.680 85.270 ;
  END
END gbhv__clkfan_16

END LIBRARY
