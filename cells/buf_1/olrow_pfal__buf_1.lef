VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE olrow_pfal_site
    CLASS CORE ;
    SYMMETRY X Y ;
    SIZE 0.460 BY 5.440 ;
END olrow_pfal_site
MACRO olrow_pfal__buf_1
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    SIZE 2.300 BY 5.440 ;
    SYMMETRY X Y ;
    SITE olrow_pfal_site ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.145 1.785 0.545 2.295 ;
        END
    END A
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 2.300 0.240 ;
        END
    END VGND
    PIN VPC
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 2.300 2.960 ;
        END
    END VPC
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 5.200 2.300 5.680 ;
        END
    END VPWR
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.855 3.145 2.155 3.655 ;
        END
    END X
    OBS
        LAYER li1 ;
            RECT 0.000 -0.170 2.300 0.170 ;
            RECT 0.000 5.270 2.300 5.610 ;
            RECT 0.375 0.000 0.545 1.110 ;
            RECT 0.375 4.155 0.545 5.440 ;
            RECT 0.835 0.420 1.005 4.845 ;
            RECT 0.835 1.875 1.565 2.205 ;
            RECT 1.395 0.000 1.565 1.110 ;
            RECT 1.395 4.155 1.565 5.440 ;
            RECT 1.855 0.420 2.025 3.145 ;
            RECT 1.855 3.655 2.025 4.845 ;
    END
END olrow_pfal__buf_1
END LIBRARY

