# LEF abstract of gbhv__clkbuf_8, written by gridbuffer from its layout
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gbhv__clkbuf_8
  CLASS CORE ;
  FOREIGN gbhv__clkbuf_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.560 BY 4.070 ;
  SYMMETRY X Y ;
  SITE gbhv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.550 0.805 1.750 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.690 0.580 4.860 3.035 ;
        RECT 6.250 0.580 6.420 3.035 ;
        RECT 7.810 0.580 7.980 3.035 ;
        RECT 9.370 0.580 9.540 3.035 ;
        RECT 4.690 1.550 9.540 1.750 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 10.560 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 10.560 1.625 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.625 10.560 4.070 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 10.560 4.310 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 10.560 0.085 ;
      RECT 0.240 0.085 0.410 0.910 ;
      RECT 1.800 0.085 1.970 0.910 ;
      RECT 3.360 0.085 3.530 0.910 ;
      RECT 3.910 0.085 4.080 0.910 ;
      RECT 5.470 0.085 5.640 0.910 ;
      RECT 7.030 0.085 7.200 0.910 ;
      RECT 8.590 0.085 8.760 0.910 ;
      RECT 10.150 0.085 10.320 0.910 ;
      RECT 1.020 0.580 1.190 1.550 ;
      RECT 2.580 0.580 2.750 1.550 ;
      RECT 1.020 1.550 4.465 1.750 ;
      RECT 1.020 1.750 1.190 3.380 ;
      RECT 2.580 1.750 2.750 3.380 ;
      RECT 3.910 2.025 4.080 3.985 ;
      RECT 5.470 2.025 5.640 3.985 ;
      RECT 7.030 2.025 7.200 3.985 ;
      RECT 8.590 2.025 8.760 3.985 ;
      RECT 10.150 2.025 10.320 3.985 ;
      RECT 0.240 2.030 0.410 3.985 ;
      RECT 1.800 2.030 1.970 3.985 ;
      RECT 3.360 2.030 3.530 3.985 ;
      RECT 0.000 3.985 10.560 4.155 ;
  END
END gbhv__clkbuf_8

END LIBRARY
