# LEF abstract of gbhv__inv_4, written by gridbuffer from its layout
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gbhv__inv_4
  CLASS CORE ;
  FOREIGN gbhv__inv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 4.070 ;
  SYMMETRY X Y ;
  SITE gbhv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.550 3.255 1.750 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.025 0.585 1.255 3.390 ;
        RECT 2.585 0.585 2.815 3.390 ;
        RECT 1.025 2.985 2.815 3.305 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.840 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.840 1.625 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.625 3.840 4.070 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 3.840 4.310 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.840 0.085 ;
      RECT 0.085 0.085 0.885 1.245 ;
      RECT 1.395 0.085 2.445 1.245 ;
      RECT 2.955 0.085 3.755 1.245 ;
      RECT 1.055 0.575 1.225 1.245 ;
      RECT 2.615 0.575 2.785 1.245 ;
      RECT 0.085 2.030 0.885 3.985 ;
      RECT 1.055 2.030 1.225 3.380 ;
      RECT 1.395 2.030 2.445 3.985 ;
      RECT 2.615 2.030 2.785 3.380 ;
      RECT 2.955 2.030 3.755 3.985 ;
      RECT 0.000 3.985 3.840 4.155 ;
  END
END gbhv__inv_4

END LIBRARY
