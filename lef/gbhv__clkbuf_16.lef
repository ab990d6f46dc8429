# LEF abstract of gbhv__clkbuf_16, written by gridbuffer from its layout
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gbhv__clkbuf_16
  CLASS CORE ;
  FOREIGN gbhv__clkbuf_16 ;
  ORIGIN 0.000 0.000 ;
  SIZE 20.160 BY 4.070 ;
  SYMMETRY X Y ;
  SITE gbhv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.550 6.460 1.750 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 7.900 0.615 8.130 3.305 ;
        RECT 9.460 0.615 9.690 3.305 ;
        RECT 11.020 0.615 11.250 3.305 ;
        RECT 12.580 0.615 12.810 3.305 ;
        RECT 14.140 0.615 14.370 3.305 ;
        RECT 15.700 0.615 15.930 3.305 ;
        RECT 17.260 0.615 17.490 3.305 ;
        RECT 18.820 0.615 19.050 3.305 ;
        RECT 7.900 2.985 19.050 3.305 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 20.160 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 20.160 1.625 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.625 20.160 4.070 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 20.160 4.310 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 20.160 0.085 ;
      RECT 0.085 0.085 0.970 1.185 ;
      RECT 1.480 0.085 2.530 1.185 ;
      RECT 3.040 0.085 4.090 1.185 ;
      RECT 4.600 0.085 5.650 1.185 ;
      RECT 6.160 0.085 7.760 0.925 ;
      RECT 8.270 0.085 9.320 0.925 ;
      RECT 9.830 0.085 10.880 0.925 ;
      RECT 11.390 0.085 12.440 0.925 ;
      RECT 12.950 0.085 14.000 0.925 ;
      RECT 14.510 0.085 15.560 0.925 ;
      RECT 16.070 0.085 17.120 0.925 ;
      RECT 17.630 0.085 18.680 0.925 ;
      RECT 19.190 0.085 20.075 0.925 ;
      RECT 1.140 0.515 1.310 1.185 ;
      RECT 2.700 0.515 2.870 1.185 ;
      RECT 4.260 0.515 4.430 1.185 ;
      RECT 5.820 0.515 5.990 1.185 ;
      RECT 7.930 0.595 8.100 0.925 ;
      RECT 9.490 0.595 9.660 0.925 ;
      RECT 11.050 0.595 11.220 0.925 ;
      RECT 12.610 0.595 12.780 0.925 ;
      RECT 14.170 0.595 14.340 0.925 ;
      RECT 15.730 0.595 15.900 0.925 ;
      RECT 17.290 0.595 17.460 0.925 ;
      RECT 18.850 0.595 19.020 0.925 ;
      RECT 6.160 0.925 7.210 1.185 ;
      RECT 6.875 1.550 19.490 1.750 ;
      RECT 0.085 2.040 0.970 3.985 ;
      RECT 1.140 2.040 1.310 3.050 ;
      RECT 1.480 2.040 2.530 3.985 ;
      RECT 2.700 2.040 2.870 3.050 ;
      RECT 3.040 2.040 4.090 3.985 ;
      RECT 4.260 2.040 4.430 3.050 ;
      RECT 4.600 2.040 5.650 3.985 ;
      RECT 5.820 2.040 5.990 3.050 ;
      RECT 6.160 2.040 7.210 2.050 ;
      RECT 6.160 2.050 7.760 3.985 ;
      RECT 7.930 2.050 8.100 3.060 ;
      RECT 8.270 2.050 9.320 3.985 ;
      RECT 9.490 2.050 9.660 3.060 ;
      RECT 9.830 2.050 10.880 3.985 ;
      RECT 11.050 2.050 11.220 3.060 ;
      RECT 11.390 2.050 12.440 3.985 ;
      RECT 12.610 2.050 12.780 3.060 ;
      RECT 12.950 2.050 14.000 3.985 ;
      RECT 14.170 2.050 14.340 3.060 ;
      RECT 14.510 2.050 15.560 3.985 ;
      RECT 15.730 2.050 15.900 3.060 ;
      RECT 16.070 2.050 17.120 3.985 ;
      RECT 17.290 2.050 17.460 3.060 ;
      RECT 17.630 2.050 18.680 3.985 ;
      RECT 18.850 2.050 19.020 3.060 ;
      RECT 19.190 2.050 20.075 3.985 ;
      RECT 0.000 3.985 20.160 4.155 ;
    LAYER met1 ;
      RECT 1.110 0.525 1.340 2.985 ;
      RECT 2.670 0.525 2.900 2.985 ;
      RECT 4.230 0.525 4.460 2.985 ;
      RECT 5.790 0.525 6.020 2.985 ;
      RECT 6.845 1.520 7.075 2.985 ;
      RECT 1.110 2.985 7.075 3.305 ;
  END
END gbhv__clkbuf_16

END LIBRARY
