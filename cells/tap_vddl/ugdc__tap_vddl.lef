VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ugdc__tap_vddl
  CLASS CORE WELLTAP ;
  ORIGIN 0.000000 0.000000 ;
  SIZE 0.960000 BY 3.330000 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000000 1.525000 0.960000 1.805000 ;
    END
  END VDDL
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000000 -0.245000 0.960000 0.245000 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000000 3.085000 0.960000 3.575000 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000000 -0.085000 0.960000 0.085000 ;
      RECT 0.000000 3.245000 0.960000 3.415000 ;
      RECT 0.395000 -0.085000 0.565000 0.785000 ;
      RECT 0.395000 0.535000 0.565000 0.865000 ;
      RECT 0.395000 2.435000 0.565000 2.765000 ;
      RECT 0.395000 2.515000 0.565000 3.415000 ;
  END
END ugdc__tap_vddl

END LIBRARY
