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
            RECT 1.295 0.935 1.465 3.315 ;
            RECT 1.295 0.935 3.305 1.105 ;
            RECT 1.295 3.145 1.925 3.315 ;
            RECT 1.755 1.450 1.925 2.140 ;
            RECT 1.755 1.955 3.305 2.125 ;
            RECT 1.755 3.135 1.925 3.825 ;
            RECT 3.135 0.420 3.305 1.110 ;
            RECT 3.135 1.955 3.305 4.335 ;
            RECT 3.135 4.155 3.305 4.845 ;
    END
END olrow_pfal__decap_8
END LIBRARY

