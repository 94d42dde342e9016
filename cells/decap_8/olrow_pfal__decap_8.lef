VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE olrow_pfal_site
    CLASS CORE ;
    SYMMETRY X Y ;
    SIZE 0.460 BY 5.440 ;
END olrow_pfal_site
MACRO olrow_pfal__decap_8
    CLASS CORE SPACER ;
    ORIGIN 0.000 0.000 ;
    SIZE 3.220 BY 5.440 ;
    SYMMETRY X Y ;
    SITE olrow_pfal_site ;
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 3.220 0.240 ;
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
                RECT 0.000 2.480 3.220 2.960 ;
        END
    END VPC
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 5.200 3.220 5.680 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.000 -0.170 3.220 0.170 ;
            RECT 0.000 5.270 3.220 5.610 ;
            RECT 0.375 0.420 0.545 1.110 ;
            RECT 0.375 0.935 0.545 1.700 ;
            RECT 0.375 1.955 0.545 4.335 ;
            RECT 0.375 1.955 1.005 2.125 ;
            RECT 0.375 4.155 0.545 4.845 ;
            RECT 0.835 1.450 1.005 2.140 ;
            RECT 0.835 3.135 1.005 3.825 ;
            RECT 0.835 3.145 1.465 3.315 ;
            RECT 1.295 0.000 1.465 0.595 ;
            RECT 1.295 0.420 1.465 1.110 ;
            RECT 1.295 1.530 1.465 3.315 ;
            RECT 1.295 4.155 1.465 4.845 ;
            RECT 1.295 4.675 1.465 5.440 ;
            RECT 1.755 1.680 1.925 2.370 ;
            RECT 1.755 2.125 2.385 2.295 ;
            RECT 1.755 2.905 1.925 3.595 ;
            RECT 2.215 0.420 2.385 1.110 ;
            RECT 2.215 0.935 2.845 1.105 ;
            RECT 2.215 2.125 2.385 4.335 ;
            RECT 2.215 4.155 2.385 4.845 ;
            RECT 2.675 0.935 2.845 3.400 ;
        LAYER met1 ;
            RECT 0.315 1.500 0.605 1.730 ;
            RECT 0.390 1.545 1.450 1.685 ;
            RECT 1.235 1.500 1.525 1.730 ;
            RECT 1.695 3.200 1.985 3.430 ;
            RECT 1.770 3.245 2.830 3.385 ;
            RECT 2.615 3.200 2.905 3.430 ;
    END
END olrow_pfal__decap_8
END LIBRARY

