VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE olrow_pfal_site
    CLASS CORE ;
    SYMMETRY X Y ;
    SIZE 0.460 BY 5.440 ;
END olrow_pfal_site
MACRO olrow_pfal__decap_4
    CLASS CORE SPACER ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.840 BY 5.440 ;
    SYMMETRY X Y ;
    SITE olrow_pfal_site ;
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
    OBS
        LAYER li1 ;
            RECT 0.000 -0.170 1.840 0.170 ;
            RECT 0.000 5.270 1.840 5.610 ;
            RECT 0.375 0.000 0.545 0.595 ;
            RECT 0.375 0.420 0.545 1.110 ;
            RECT 0.375 1.530 0.545 3.315 ;
            RECT 0.375 3.145 1.005 3.315 ;
            RECT 0.375 4.155 0.545 4.845 ;
            RECT 0.375 4.675 0.545 5.440 ;
            RECT 0.835 1.450 1.005 2.140 ;
            RECT 0.835 1.955 1.465 2.125 ;
            RECT 0.835 3.135 1.005 3.825 ;
            RECT 1.295 0.420 1.465 1.110 ;
            RECT 1.295 0.935 1.465 1.700 ;
            RECT 1.295 1.955 1.465 4.335 ;
            RECT 1.295 4.155 1.465 4.845 ;
        LAYER met1 ;
            RECT 0.315 1.500 0.605 1.730 ;
            RECT 0.390 1.545 1.450 1.685 ;
            RECT 1.235 1.500 1.525 1.730 ;
    END
END olrow_pfal__decap_4
END LIBRARY

