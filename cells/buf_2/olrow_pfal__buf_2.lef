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
    SIZE 2.760 BY 5.440 ;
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
                RECT 0.000 -0.240 2.760 0.240 ;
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
                RECT 0.000 2.480 2.760 2.960 ;
        END
    END VPC
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 5.200 2.760 5.680 ;
        END
    END VPWR
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.985 1.445 2.615 1.615 ;
        END
    END X
    OBS
        LAYER li1 ;
            RECT 0.000 -0.170 2.760 0.170 ;
            RECT 0.000 5.270 2.760 5.610 ;
            RECT 0.375 0.000 0.545 0.595 ;
            RECT 0.375 0.420 0.545 1.110 ;
            RECT 0.375 4.155 0.545 4.845 ;
            RECT 0.375 4.675 0.545 5.440 ;
            RECT 0.605 1.615 0.775 2.210 ;
            RECT 0.605 2.040 1.235 2.210 ;
            RECT 0.835 0.420 1.005 1.110 ;
            RECT 0.835 3.315 1.005 4.335 ;
            RECT 0.835 3.315 1.695 3.485 ;
            RECT 0.835 4.155 1.005 4.845 ;
            RECT 1.065 1.530 1.695 1.700 ;
            RECT 1.065 2.040 1.235 2.370 ;
            RECT 1.295 0.000 1.465 0.595 ;
            RECT 1.295 0.420 1.465 1.110 ;
            RECT 1.295 4.155 1.465 4.845 ;
            RECT 1.295 4.675 1.465 5.440 ;
            RECT 1.525 1.450 1.695 1.780 ;
            RECT 1.525 1.530 1.695 3.485 ;
            RECT 1.525 2.040 2.155 2.210 ;
            RECT 1.755 0.420 1.925 1.110 ;
            RECT 1.755 3.740 1.925 4.335 ;
            RECT 1.755 3.740 2.615 3.910 ;
            RECT 1.755 4.155 1.925 4.845 ;
            RECT 1.985 2.040 2.155 2.370 ;
            RECT 2.215 0.000 2.385 0.595 ;
            RECT 2.215 0.420 2.385 1.110 ;
            RECT 2.215 4.155 2.385 4.845 ;
            RECT 2.215 4.675 2.385 5.440 ;
            RECT 2.445 1.615 2.615 3.910 ;
        LAYER met1 ;
            RECT 0.775 0.905 1.065 1.135 ;
            RECT 0.850 0.950 1.220 1.090 ;
            RECT 1.005 1.500 1.295 1.730 ;
            RECT 1.065 0.950 1.080 1.135 ;
            RECT 1.080 0.950 1.220 1.685 ;
            RECT 1.540 0.950 1.680 2.110 ;
            RECT 1.540 0.950 1.910 1.090 ;
            RECT 1.540 1.970 2.600 2.110 ;
            RECT 1.680 0.950 1.695 1.135 ;
            RECT 1.695 0.905 1.985 1.135 ;
            RECT 2.415 1.895 2.645 2.185 ;
    END
END olrow_pfal__buf_2
END LIBRARY

