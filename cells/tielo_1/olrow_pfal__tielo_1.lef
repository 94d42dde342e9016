VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE olrow_pfal_site
    CLASS CORE ;
    SYMMETRY X Y ;
    SIZE 0.460 BY 5.440 ;
END olrow_pfal_site
MACRO olrow_pfal__tielo_1
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.380 BY 5.440 ;
    SYMMETRY X Y ;
    SITE olrow_pfal_site ;
    PIN LO
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.065 1.445 1.235 1.955 ;
        END
    END LO
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 1.380 0.240 ;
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
            RECT 0.145 1.530 0.315 3.400 ;
            RECT 0.145 1.530 0.775 1.700 ;
            RECT 0.375 0.000 0.545 0.595 ;
            RECT 0.375 0.420 0.545 1.110 ;
            RECT 0.375 4.155 0.545 4.845 ;
            RECT 0.375 4.675 0.545 5.440 ;
            RECT 0.605 1.450 0.775 1.780 ;
            RECT 0.605 3.495 0.775 3.825 ;
            RECT 0.605 3.570 1.235 3.740 ;
            RECT 0.835 0.420 1.005 1.110 ;
            RECT 0.835 0.935 1.235 1.105 ;
            RECT 0.835 4.155 1.005 4.845 ;
            RECT 1.005 0.935 1.065 1.110 ;
            RECT 1.065 0.935 1.235 1.445 ;
            RECT 1.065 1.955 1.235 3.740 ;
        LAYER met1 ;
            RECT 0.115 3.170 0.345 3.460 ;
            RECT 0.160 3.245 0.990 3.385 ;
            RECT 0.775 4.135 1.065 4.365 ;
            RECT 0.850 3.245 0.990 4.320 ;
    END
END olrow_pfal__tielo_1
END LIBRARY

