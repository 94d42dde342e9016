VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE olrow_pfal_site
    CLASS CORE ;
    SYMMETRY X Y ;
    SIZE 0.460 BY 5.440 ;
END olrow_pfal_site
MACRO olrow_pfal__inv_1
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.380 BY 5.440 ;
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
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.605 3.485 1.235 3.655 ;
        END
    END Y
    OBS
        LAYER li1 ;
            RECT 0.000 -0.170 1.380 0.170 ;
            RECT 0.000 5.270 1.380 5.610 ;
            RECT 0.375 0.000 0.545 0.595 ;
            RECT 0.375 0.420 0.545 1.110 ;
            RECT 0.375 4.155 0.545 4.845 ;
            RECT 0.375 4.675 0.545 5.440 ;
            RECT 0.605 1.615 0.775 1.780 ;
            RECT 0.835 0.420 1.005 1.110 ;
            RECT 0.835 0.935 1.235 1.105 ;
            RECT 0.835 4.155 1.005 4.845 ;
            RECT 0.835 4.165 1.235 4.335 ;
            RECT 1.005 0.935 1.065 1.110 ;
            RECT 1.005 4.155 1.065 4.335 ;
            RECT 1.065 0.935 1.235 3.485 ;
            RECT 1.065 3.655 1.235 4.335 ;
    END
END olrow_pfal__inv_1
END LIBRARY

