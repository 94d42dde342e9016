VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE olrow_pfal_site
    CLASS CORE ;
    SYMMETRY X Y ;
    SIZE 0.460 BY 5.440 ;
END olrow_pfal_site
MACRO olrow_pfal__buf_4
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    SIZE 3.680 BY 5.440 ;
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
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.905 1.445 3.535 1.615 ;
        END
    END X
    OBS
        LAYER li1 ;
            RECT 0.000 -0.170 3.680 0.170 ;
            RECT 0.000 5.270 3.680 5.610 ;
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
            RECT 1.065 2.040 1.235 2.370 ;
            RECT 1.295 0.000 1.465 0.595 ;
            RECT 1.295 0.420 1.465 1.110 ;
            RECT 1.295 4.155 1.465 4.845 ;
            RECT 1.295 4.675 1.465 5.440 ;
            RECT 1.525 1.450 1.695 1.780 ;
            RECT 1.525 1.530 1.695 3.485 ;
            RECT 1.525 1.530 2.615 1.700 ;
            RECT 1.525 2.040 3.075 2.210 ;
            RECT 1.755 0.420 1.925 1.110 ;
            RECT 1.755 3.740 1.925 4.335 ;
            RECT 1.755 3.740 3.535 3.910 ;
            RECT 1.755 4.155 1.925 4.845 ;
            RECT 1.985 2.040 2.155 2.370 ;
            RECT 2.215 0.000 2.385 0.595 ;
            RECT 2.215 0.420 2.385 1.110 ;
            RECT 2.215 4.155 2.385 4.845 ;
            RECT 2.215 4.675 2.385 5.440 ;
            RECT 2.445 1.450 2.615 1.780 ;
            RECT 2.675 0.420 2.845 1.110 ;
            RECT 2.675 3.740 2.845 4.335 ;
            RECT 2.675 4.155 2.845 4.845 ;
            RECT 2.905 2.040 3.075 2.370 ;
            RECT 3.135 0.000 3.305 0.595 ;
            RECT 3.135 0.420 3.305 1.110 ;
            RECT 3.135 4.155 3.305 4.845 ;
            RECT 3.135 4.675 3.305 5.440 ;
            RECT 3.365 1.615 3.535 3.910 ;
        LAYER met1 ;
            RECT 0.775 0.905 1.065 1.135 ;
            RECT 0.850 0.950 1.680 1.090 ;
            RECT 1.465 1.500 1.755 1.730 ;
            RECT 1.540 0.950 1.680 1.685 ;
            RECT 1.695 0.480 1.985 0.710 ;
            RECT 1.770 0.525 2.830 0.665 ;
            RECT 2.460 0.525 2.600 2.110 ;
            RECT 2.460 1.970 3.520 2.110 ;
            RECT 2.600 0.525 2.615 0.710 ;
            RECT 2.615 0.480 2.905 0.710 ;
            RECT 3.335 1.895 3.565 2.185 ;
    END
END olrow_pfal__buf_4
END LIBRARY

