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
    SIZE 3.680 BY 5.440 ;
    SYMMETRY X Y ;
    SITE olrow_pfal_site ;
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 3.680 0.240 ;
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
                RECT 0.000 2.480 3.680 2.960 ;
        END
    END VPC
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 5.200 3.680 5.680 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.000 -0.170 3.680 0.170 ;
            RECT 0.000 5.270 3.680 5.610 ;
            RECT 0.375 0.000 0.545 0.595 ;
            RECT 0.375 0.420 0.545 1.110 ;
            RECT 0.375 4.155 0.545 4.845 ;
            RECT 0.375 4.675 0.545 5.440 ;
            RECT 1.065 1.450 1.235 2.140 ;
            RECT 1.065 1.955 1.925 2.125 ;
            RECT 1.065 3.135 1.235 3.825 ;
            RECT 1.755 0.420 1.925 1.110 ;
            RECT 1.755 0.935 1.925 1.700 ;
            RECT 1.755 1.530 3.075 1.700 ;
            RECT 1.755 1.955 1.925 4.335 ;
            RECT 1.755 2.125 2.615 2.295 ;
            RECT 1.755 4.155 1.925 4.845 ;
            RECT 2.445 2.040 2.615 2.730 ;
            RECT 2.445 2.545 2.615 3.235 ;
            RECT 2.445 2.975 3.075 3.145 ;
            RECT 2.445 3.060 2.615 3.655 ;
            RECT 2.905 1.530 3.075 3.145 ;
            RECT 3.135 0.000 3.305 0.595 ;
            RECT 3.135 0.420 3.305 1.110 ;
            RECT 3.135 4.155 3.305 4.845 ;
            RECT 3.135 4.675 3.305 5.440 ;
        LAYER met1 ;
            RECT 1.005 3.455 1.295 3.685 ;
            RECT 1.080 3.500 2.600 3.640 ;
            RECT 2.385 3.455 2.675 3.685 ;
    END
END olrow_pfal__decap_8
END LIBRARY

