VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE olrow_pfal_site
    CLASS CORE ;
    SYMMETRY X Y ;
    SIZE 0.460 BY 5.440 ;
END olrow_pfal_site
MACRO olrow_pfal__prxor2_1
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    SIZE 8.280 BY 5.440 ;
    SYMMETRY X Y ;
    SITE olrow_pfal_site ;
    PIN A_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 6.125 3.825 6.755 3.995 ;
        END
    END A_H
    PIN A_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.285 3.825 4.915 3.995 ;
        END
    END A_L
    PIN B_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 5.205 3.825 5.375 4.675 ;
        END
    END B_H
    PIN B_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 5.665 3.485 5.835 4.335 ;
        END
    END B_L
    PIN P_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.365 3.825 3.535 4.675 ;
        END
    END P_H
    PIN P_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.445 3.825 3.075 3.995 ;
        END
    END P_L
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 8.280 0.240 ;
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
                RECT 0.000 2.480 8.280 2.960 ;
        END
    END VPC
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 5.200 8.280 5.680 ;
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
            RECT 0.000 -0.170 8.280 0.170 ;
            RECT 0.000 5.270 8.280 5.610 ;
            RECT 0.260 2.720 0.430 4.420 ;
            RECT 0.260 2.720 1.580 2.890 ;
            RECT 0.260 4.250 0.545 4.420 ;
            RECT 0.260 4.420 0.545 4.505 ;
            RECT 0.375 0.515 0.545 1.205 ;
            RECT 0.375 4.235 0.545 4.505 ;
            RECT 0.375 4.675 0.545 4.925 ;
            RECT 0.605 1.615 0.775 1.780 ;
            RECT 0.720 3.295 0.890 3.985 ;
            RECT 0.720 3.655 2.040 3.825 ;
            RECT 0.775 1.445 1.465 1.615 ;
            RECT 0.835 0.000 1.005 0.765 ;
            RECT 0.835 0.515 1.005 1.205 ;
            RECT 1.065 2.040 1.235 2.890 ;
            RECT 1.065 4.235 1.235 4.925 ;
            RECT 1.235 2.705 1.410 2.890 ;
            RECT 1.295 0.515 1.465 1.205 ;
            RECT 1.295 0.595 2.615 0.765 ;
            RECT 1.295 1.020 1.465 1.615 ;
            RECT 1.410 2.705 1.580 3.395 ;
            RECT 1.755 3.655 1.925 4.420 ;
            RECT 1.755 4.235 1.925 4.925 ;
            RECT 1.870 0.595 2.040 3.825 ;
            RECT 2.445 0.515 2.615 1.205 ;
            RECT 2.445 1.020 2.615 1.615 ;
            RECT 2.675 3.660 2.845 3.825 ;
            RECT 2.905 0.515 3.075 1.205 ;
            RECT 2.905 1.020 3.075 2.635 ;
            RECT 3.135 3.070 3.305 3.400 ;
            RECT 3.135 3.230 3.535 3.400 ;
            RECT 3.365 0.515 3.535 1.205 ;
            RECT 3.365 3.230 3.535 3.825 ;
            RECT 4.515 0.515 4.685 1.205 ;
            RECT 4.515 1.020 4.685 1.615 ;
            RECT 4.515 1.445 6.525 1.615 ;
            RECT 4.745 2.210 4.915 3.825 ;
            RECT 4.745 2.210 7.215 2.380 ;
            RECT 4.975 0.515 5.145 1.205 ;
            RECT 5.205 2.635 5.375 3.315 ;
            RECT 5.205 2.635 6.755 2.805 ;
            RECT 5.205 3.070 5.375 3.400 ;
            RECT 5.205 4.675 7.215 4.760 ;
            RECT 5.375 4.590 7.215 4.675 ;
            RECT 5.435 0.515 5.605 1.205 ;
            RECT 5.895 0.515 6.065 1.205 ;
            RECT 6.125 3.070 6.295 3.400 ;
            RECT 6.355 0.515 6.525 1.205 ;
            RECT 6.355 1.020 6.525 1.615 ;
            RECT 6.585 2.635 6.755 3.825 ;
            RECT 6.815 0.515 6.985 1.205 ;
            RECT 6.815 1.020 6.985 1.615 ;
            RECT 7.045 2.210 7.215 3.315 ;
            RECT 7.045 3.070 7.215 3.400 ;
            RECT 7.275 0.515 7.445 1.205 ;
        LAYER met1 ;
            RECT 0.315 0.905 0.605 1.135 ;
            RECT 0.390 0.950 5.130 1.090 ;
            RECT 1.005 2.010 1.295 2.240 ;
            RECT 1.005 4.220 1.295 4.450 ;
            RECT 1.080 0.950 1.220 2.195 ;
            RECT 1.080 2.960 1.220 4.405 ;
            RECT 2.385 1.415 2.675 1.645 ;
            RECT 2.460 1.460 6.970 1.600 ;
            RECT 2.845 2.435 3.135 2.480 ;
            RECT 3.305 0.905 3.595 1.135 ;
            RECT 4.915 0.905 5.205 1.135 ;
            RECT 5.375 0.565 5.665 0.795 ;
            RECT 5.450 0.610 7.430 0.750 ;
            RECT 5.835 0.990 6.125 1.220 ;
            RECT 5.910 1.035 7.430 1.175 ;
            RECT 6.065 3.200 6.355 3.430 ;
            RECT 6.140 3.245 7.200 3.385 ;
            RECT 6.755 1.415 7.045 1.645 ;
            RECT 6.985 4.560 7.275 4.790 ;
            RECT 7.060 3.245 7.200 4.745 ;
            RECT 7.215 0.565 7.505 0.795 ;
            RECT 7.290 1.035 7.430 2.480 ;
    END
END olrow_pfal__prxor2_1
END LIBRARY

