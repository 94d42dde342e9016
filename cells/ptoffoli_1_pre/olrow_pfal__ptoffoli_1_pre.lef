VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE olrow_pfal_site
    CLASS CORE ;
    SYMMETRY X Y ;
    SIZE 0.460 BY 5.440 ;
END olrow_pfal_site
MACRO olrow_pfal__ptoffoli_1_pre
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    SIZE 10.120 BY 5.440 ;
    SYMMETRY X Y ;
    SITE olrow_pfal_site ;
    PIN C_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.365 3.825 3.535 4.335 ;
        END
    END C_H
    PIN C_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.445 3.825 3.075 3.995 ;
        END
    END C_L
    PIN P_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 6.125 3.825 6.755 3.995 ;
        END
    END P_H
    PIN P_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 7.965 3.825 8.595 3.995 ;
        END
    END P_L
    PIN Q_H
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 5.205 3.825 5.375 4.335 ;
        END
    END Q_H
    PIN Q_L
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.285 3.825 4.915 3.995 ;
        END
    END Q_L
    PIN R_H
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 7.045 3.825 7.215 4.335 ;
        END
    END R_H
    PIN R_L
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 7.505 3.485 7.675 3.995 ;
        END
    END R_L
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 10.120 0.240 ;
        END
    END VGND
    PIN VPC
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 10.120 2.960 ;
        END
    END VPC
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 5.200 10.120 5.680 ;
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
            RECT 0.000 -0.170 10.120 0.170 ;
            RECT 0.000 5.270 10.120 5.610 ;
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
            RECT 1.870 1.615 2.615 1.785 ;
            RECT 2.445 0.515 2.615 1.205 ;
            RECT 2.675 3.660 2.845 3.825 ;
            RECT 2.905 0.515 3.075 1.205 ;
            RECT 2.905 1.020 3.075 2.635 ;
            RECT 3.135 3.070 3.305 3.400 ;
            RECT 3.135 3.230 3.535 3.400 ;
            RECT 3.365 0.515 3.535 1.205 ;
            RECT 3.365 1.020 3.995 1.190 ;
            RECT 3.365 3.230 3.535 3.825 ;
            RECT 3.825 1.020 3.995 4.845 ;
            RECT 4.515 0.725 4.685 1.415 ;
            RECT 4.745 3.660 4.915 3.825 ;
            RECT 4.745 3.995 4.915 4.760 ;
            RECT 4.745 4.590 5.835 4.760 ;
            RECT 4.975 0.725 5.145 1.415 ;
            RECT 5.205 3.070 5.375 3.400 ;
            RECT 5.205 3.145 6.295 3.315 ;
            RECT 5.205 3.230 5.375 3.825 ;
            RECT 5.435 0.725 5.605 1.415 ;
            RECT 5.435 1.190 5.605 2.210 ;
            RECT 5.435 2.040 9.285 2.210 ;
            RECT 5.665 3.660 5.835 3.990 ;
            RECT 5.665 3.740 5.835 4.760 ;
            RECT 5.895 0.725 6.065 1.415 ;
            RECT 5.895 1.190 6.065 1.785 ;
            RECT 5.895 1.615 8.365 1.785 ;
            RECT 6.125 3.070 6.295 3.400 ;
            RECT 6.355 0.725 6.525 1.415 ;
            RECT 6.585 3.660 6.755 3.825 ;
            RECT 6.585 3.995 6.755 4.845 ;
            RECT 6.585 4.675 9.515 4.845 ;
            RECT 6.815 0.725 6.985 1.415 ;
            RECT 7.045 2.635 7.215 3.315 ;
            RECT 7.045 2.635 8.595 2.805 ;
            RECT 7.045 3.070 7.215 3.400 ;
            RECT 7.045 4.335 9.055 4.420 ;
            RECT 7.215 4.250 9.055 4.335 ;
            RECT 7.275 0.725 7.445 1.415 ;
            RECT 7.735 0.725 7.905 1.415 ;
            RECT 7.965 3.070 8.135 3.400 ;
            RECT 8.195 0.725 8.365 1.415 ;
            RECT 8.195 1.190 8.365 1.785 ;
            RECT 8.425 2.635 8.595 3.825 ;
            RECT 8.655 0.725 8.825 1.415 ;
            RECT 8.885 3.070 9.055 3.400 ;
            RECT 8.885 3.230 9.515 3.400 ;
            RECT 9.115 0.725 9.285 1.415 ;
            RECT 9.115 1.190 9.285 2.210 ;
            RECT 9.345 3.230 9.515 4.845 ;
            RECT 9.805 1.190 9.975 4.845 ;
        LAYER met1 ;
            RECT 0.315 0.905 0.605 1.135 ;
            RECT 0.390 0.950 3.520 1.090 ;
            RECT 1.005 2.010 1.295 2.240 ;
            RECT 1.005 4.220 1.295 4.450 ;
            RECT 1.080 0.950 1.220 2.195 ;
            RECT 1.080 2.960 1.220 4.405 ;
            RECT 2.385 1.585 2.675 1.815 ;
            RECT 2.460 1.630 6.970 1.770 ;
            RECT 2.845 2.435 3.135 2.480 ;
            RECT 3.305 0.905 3.595 1.135 ;
            RECT 3.765 4.645 4.055 4.875 ;
            RECT 3.840 4.690 9.960 4.830 ;
            RECT 4.455 1.160 4.745 1.390 ;
            RECT 4.530 1.205 6.510 1.345 ;
            RECT 4.915 0.735 5.205 0.965 ;
            RECT 4.990 0.780 7.430 0.920 ;
            RECT 6.295 1.160 6.585 1.390 ;
            RECT 6.755 1.160 7.045 1.390 ;
            RECT 6.830 1.205 6.970 1.770 ;
            RECT 7.215 0.735 7.505 0.965 ;
            RECT 7.675 1.160 7.965 1.390 ;
            RECT 7.750 1.205 7.890 2.480 ;
            RECT 7.905 3.200 8.195 3.430 ;
            RECT 7.980 3.245 9.040 3.385 ;
            RECT 8.595 1.160 8.885 1.390 ;
            RECT 8.670 1.205 9.960 1.345 ;
            RECT 8.825 4.220 9.115 4.450 ;
            RECT 8.900 3.245 9.040 4.405 ;
            RECT 9.775 1.130 10.005 1.420 ;
            RECT 9.775 4.615 10.005 4.905 ;
    END
END olrow_pfal__ptoffoli_1_pre
END LIBRARY

