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
    SIZE 1.840 BY 5.440 ;
    SYMMETRY X Y ;
    SITE olrow_pfal_site ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.605 1.445 1.235 1.615 ;
        END
    END A
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 1.840 0.240 ;
        END
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0.145 -0.085 0.315 0.085 ;
        END
    END VNB
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT 0.145 5.355 0.315 5.525 ;
        END
    END VPB
    PIN VPC
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 1.840 2.960 ;
        END
    END VPC
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 5.200 1.840 5.680 ;
        END
    END VPWR
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.065 3.485 1.695 3.655 ;
        END
    END X
    OBS
        LAYER li1 ;
            RECT 0.000 -0.170 1.840 0.170 ;
            RECT 0.000 5.270 1.840 5.610 ;
            RECT 0.145 0.935 0.315 2.210 ;
            RECT 0.145 0.935 0.545 1.105 ;
            RECT 0.145 2.040 1.235 2.210 ;
            RECT 0.315 0.935 0.375 1.110 ;
            RECT 0.375 0.420 0.545 1.110 ;
            RECT 0.375 2.040 0.545 4.335 ;
            RECT 0.375 4.155 0.545 4.845 ;
            RECT 0.605 1.615 0.775 1.780 ;
            RECT 0.835 0.000 1.005 0.595 ;
            RECT 0.835 0.420 1.005 1.110 ;
            RECT 0.835 4.155 1.005 4.845 ;
            RECT 0.835 4.675 1.005 5.440 ;
            RECT 1.065 2.040 1.235 2.370 ;
            RECT 1.295 0.420 1.465 1.110 ;
            RECT 1.295 0.935 1.695 1.105 ;
            RECT 1.295 4.155 1.465 4.845 ;
            RECT 1.295 4.165 1.695 4.335 ;
            RECT 1.465 0.935 1.525 1.110 ;
            RECT 1.465 4.155 1.525 4.335 ;
            RECT 1.525 0.935 1.695 3.485 ;
            RECT 1.525 3.655 1.695 4.335 ;
    END
END olrow_pfal__buf_1
END LIBRARY

