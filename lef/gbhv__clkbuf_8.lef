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
        RECT 0.155 1.550 3.220 1.750 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.660 0.600 4.890 3.305 ;
        RECT 6.220 0.600 6.450 3.305 ;
        RECT 7.780 0.600 8.010 3.305 ;
        RECT 9.340 0.600 9.570 3.305 ;
        RECT 4.660 2.985 9.570 3.305 ;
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
      RECT 0.085 0.085 0.850 0.910 ;
      RECT 1.360 0.085 2.410 0.910 ;
      RECT 2.920 0.085 4.520 0.910 ;
      RECT 5.030 0.085 6.080 0.910 ;
      RECT 6.590 0.085 7.640 0.910 ;
      RECT 8.150 0.085 9.200 0.910 ;
      RECT 9.710 0.085 10.475 0.910 ;
      RECT 1.020 0.580 1.190 0.910 ;
      RECT 2.580 0.580 2.750 0.910 ;
      RECT 4.690 0.580 4.860 0.910 ;
      RECT 6.250 0.580 6.420 0.910 ;
      RECT 7.810 0.580 7.980 0.910 ;
      RECT 9.370 0.580 9.540 0.910 ;
      RECT 3.635 1.550 10.010 1.750 ;
      RECT 0.085 2.030 0.850 3.985 ;
      RECT 1.020 2.030 1.190 3.380 ;
      RECT 1.360 2.030 2.410 3.985 ;
      RECT 2.580 2.030 2.750 3.380 ;
      RECT 2.920 2.030 3.970 2.035 ;
      RECT 2.920 2.035 4.520 3.985 ;
      RECT 4.690 2.035 4.860 3.045 ;
      RECT 5.030 2.035 6.080 3.985 ;
      RECT 6.250 2.035 6.420 3.045 ;
      RECT 6.590 2.035 7.640 3.985 ;
      RECT 7.810 2.035 7.980 3.045 ;
      RECT 8.150 2.035 9.200 3.985 ;
      RECT 9.370 2.035 9.540 3.045 ;
      RECT 9.710 2.035 10.475 3.985 ;
      RECT 0.000 3.985 10.560 4.155 ;
    LAYER met1 ;
      RECT 0.990 0.600 1.220 2.985 ;
      RECT 2.550 0.600 2.780 2.985 ;
      RECT 3.605 1.520 3.835 2.985 ;
      RECT 0.990 2.985 3.835 3.305 ;
      RECT 0.990 3.305 1.220 3.390 ;
      RECT 2.550 3.305 2.780 3.390 ;
  END
END gbhv__clkbuf_8

END LIBRARY
