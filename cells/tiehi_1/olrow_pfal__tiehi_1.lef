VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE olrow_pfal_site
    CLASS CORE ;
    SYMMETRY X Y ;
    SIZE 0.460 BY 5.440 ;
END olrow_pfal_site
MACRO olrow_pfal__tiehi_1
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.380 BY 5.440 ;
    SYMMETRY X Y ;
    SITE olrow_pfal_site ;
    PIN HI
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.145 3.145 0.545 3.655 ;
        END
    END HI
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 1.380 0.240 ;
        END
    END VGND
    PIN VPC
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 1.380 2.960 ;
        END
    END VPC
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 5.200 1.380 5.680 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.000 -0.170 1.380 0.170 ;
            RECT 0.000 5.270 1.380 5.610 ;
            RECT 0.375 0.000 0.545 1.110 ;
            RECT 0.375 1.875 0.545 3.145 ;
            RECT 0.375 3.655 0.545 4.845 ;
            RECT 0.835 0.420 1.005 3.565 ;
            RECT 0.835 4.155 1.005 5.440 ;
    END
END olrow_pfal__tiehi_1
END LIBRARY

