VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE olrow_pfal_site
    CLASS CORE ;
    SYMMETRY X Y ;
    SIZE 0.460 BY 5.440 ;
END olrow_pfal_site
MACRO olrow_pfal__buf_2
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
                RECT 0.145 1.445 0.775 1.615 ;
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
                RECT 1.065 3.485 1.695 3.655 ;
        END
    END X
    OBS
        LAYER li1 ;
            RECT 0.000 -0.170 2.300 0.170 ;
            RECT 0.000 5.270 2.300 5.610 ;
            RECT 0.375 0.420 0.545 1.110 ;
            RECT 0.375 2.125 0.545 4.335 ;
            RECT 0.375 2.125 1.235 2.295 ;
            RECT 0.375 4.155 0.545 4.845 ;
            RECT 0.605 1.615 0.775 1.780 ;
            RECT 0.835 0.000 1.005 0.595 ;
            RECT 0.835 0.420 1.005 1.110 ;
            RECT 0.835 4.155 1.005 4.845 ;
            RECT 0.835 4.675 1.005 5.440 ;
            RECT 1.065 1.530 1.235 2.210 ;
            RECT 1.065 1.530 2.155 1.700 ;
            RECT 1.065 2.040 1.235 2.370 ;
            RECT 1.295 0.420 1.465 1.110 ;
            RECT 1.295 3.655 1.465 4.335 ;
            RECT 1.295 4.155 1.465 4.845 ;
            RECT 1.525 1.450 1.695 1.780 ;
            RECT 1.525 2.040 1.695 3.485 ;
            RECT 1.755 0.000 1.925 0.595 ;
            RECT 1.755 0.420 1.925 1.110 ;
            RECT 1.755 4.155 1.925 4.845 ;
            RECT 1.755 4.675 1.925 5.440 ;
        LAYER met1 ;
            RECT 0.315 0.480 0.605 0.710 ;
            RECT 0.390 0.525 2.140 0.665 ;
            RECT 1.235 0.905 1.525 1.135 ;
            RECT 1.310 0.950 1.450 2.195 ;
            RECT 1.310 2.055 1.680 2.195 ;
            RECT 1.450 2.010 1.465 2.195 ;
            RECT 1.465 2.010 1.755 2.240 ;
            RECT 1.955 1.470 2.185 1.760 ;
            RECT 2.000 0.525 2.140 1.685 ;
    END
END olrow_pfal__buf_2
END LIBRARY

