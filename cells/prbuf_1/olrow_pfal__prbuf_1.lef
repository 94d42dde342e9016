VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE olrow_pfal_site
    CLASS CORE ;
    SYMMETRY X Y ;
    SIZE 0.460 BY 5.440 ;
END olrow_pfal_site
MACRO olrow_pfal__prbuf_1
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    SIZE 5.060 BY 5.440 ;
    SYMMETRY X Y ;
    SITE olrow_pfal_site ;
    PIN A_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.905 3.825 3.075 4.675 ;
        END
    END A_H
    PIN A_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.985 3.825 2.615 3.995 ;
        END
    END A_L
    PIN P_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.365 3.825 3.995 3.995 ;
        END
    END P_H
    PIN P_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.745 3.485 4.915 4.335 ;
        END
    END P_L
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 5.060 0.240 ;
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
                RECT 0.000 2.480 5.060 2.960 ;
        END
    END VPC
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 5.200 5.060 5.680 ;
        END
    END VPWR
    PIN Y_H
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.145 4.505 0.775 4.675 ;
        END
    END Y_H
    PIN Y_L
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.145 1.445 0.775 1.615 ;
        END
    END Y_L
    OBS
        LAYER li1 ;
            RECT 0.000 -0.170 5.060 0.170 ;
            RECT 0.000 5.270 5.060 5.610 ;
            RECT 0.260 2.720 0.430 4.420 ;
            RECT 0.260 2.720 1.580 2.890 ;
            RECT 0.260 4.250 0.545 4.420 ;
            RECT 0.260 4.420 0.545 4.505 ;
            RECT 0.375 0.515 0.545 1.205 ;
            RECT 0.375 4.235 0.545 4.505 ;
            RECT 0.375 4.675 0.545 4.925 ;
            RECT 0.605 1.615 0.775 1.780 ;
            RECT 0.720 3.295 0.890 3.985 ;
            RECT 0.720 3.655 1.695 3.825 ;
            RECT 0.775 1.445 1.465 1.615 ;
            RECT 0.835 0.000 1.005 0.765 ;
            RECT 0.835 0.515 1.005 1.205 ;
            RECT 1.065 2.040 1.235 2.890 ;
            RECT 1.065 4.235 1.235 4.925 ;
            RECT 1.235 2.705 1.410 2.890 ;
            RECT 1.295 0.515 1.465 1.205 ;
            RECT 1.295 0.595 2.155 0.765 ;
            RECT 1.295 1.020 1.465 1.615 ;
            RECT 1.410 2.705 1.580 3.395 ;
            RECT 1.525 3.655 1.695 4.420 ;
            RECT 1.525 4.250 1.925 4.420 ;
            RECT 1.695 4.235 1.755 4.420 ;
            RECT 1.755 4.235 1.925 4.925 ;
            RECT 1.985 0.515 2.155 1.205 ;
            RECT 1.985 1.020 2.155 3.400 ;
            RECT 2.215 3.660 2.385 3.825 ;
            RECT 2.445 0.515 2.615 1.205 ;
            RECT 2.445 1.020 2.615 2.635 ;
            RECT 2.675 3.070 2.845 3.400 ;
            RECT 2.675 3.230 3.075 3.400 ;
            RECT 2.905 0.515 3.075 1.205 ;
            RECT 2.905 0.595 3.765 0.765 ;
            RECT 2.905 3.230 3.075 3.825 ;
            RECT 3.595 0.515 3.765 1.205 ;
            RECT 3.595 1.445 4.685 1.615 ;
            RECT 3.825 3.660 3.995 3.825 ;
            RECT 4.055 0.515 4.225 1.205 ;
            RECT 4.285 3.070 4.455 3.400 ;
            RECT 4.285 3.230 4.455 3.655 ;
            RECT 4.285 3.485 4.745 3.655 ;
            RECT 4.515 0.515 4.685 1.205 ;
            RECT 4.515 1.020 4.685 1.615 ;
        LAYER met1 ;
            RECT 0.315 0.905 0.605 1.135 ;
            RECT 0.390 0.950 3.060 1.090 ;
            RECT 1.005 2.010 1.295 2.240 ;
            RECT 1.005 4.220 1.295 4.450 ;
            RECT 1.080 0.950 1.220 2.195 ;
            RECT 1.080 2.960 1.220 4.405 ;
            RECT 1.465 3.625 1.755 3.855 ;
            RECT 1.540 3.245 1.680 3.810 ;
            RECT 1.540 3.245 2.140 3.385 ;
            RECT 1.925 1.415 2.215 1.645 ;
            RECT 1.925 3.200 2.215 3.430 ;
            RECT 2.000 1.460 3.750 1.600 ;
            RECT 2.385 2.435 2.675 2.480 ;
            RECT 2.845 0.905 3.135 1.135 ;
            RECT 3.535 1.415 3.825 1.645 ;
            RECT 3.995 0.990 4.285 1.220 ;
            RECT 4.070 1.035 4.210 2.480 ;
    END
END olrow_pfal__prbuf_1
END LIBRARY

