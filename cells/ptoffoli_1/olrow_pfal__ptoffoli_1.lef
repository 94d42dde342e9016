VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE olrow_pfal_site
    CLASS CORE ;
    SYMMETRY X Y ;
    SIZE 0.460 BY 5.440 ;
END olrow_pfal_site
MACRO olrow_pfal__ptoffoli_1
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    SIZE 12.880 BY 5.440 ;
    SYMMETRY X Y ;
    SITE olrow_pfal_site ;
    PIN A_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 7.965 3.825 8.595 3.995 ;
        END
    END A_H
    PIN A_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 9.805 3.825 10.435 3.995 ;
        END
    END A_L
    PIN B_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 7.045 3.825 7.215 4.335 ;
        END
    END B_H
    PIN B_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 6.125 3.825 6.755 3.995 ;
        END
    END B_L
    PIN C_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 8.885 3.825 9.055 4.335 ;
        END
    END C_H
    PIN C_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 9.345 3.485 9.515 3.995 ;
        END
    END C_L
    PIN P_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.285 3.825 4.455 4.335 ;
        END
    END P_H
    PIN P_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.365 3.825 3.995 3.995 ;
        END
    END P_L
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 12.880 0.240 ;
        END
    END VGND
    PIN VPC
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 12.880 2.960 ;
        END
    END VPC
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 5.200 12.880 5.680 ;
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
            RECT 0.000 -0.170 12.880 0.170 ;
            RECT 0.000 5.270 12.880 5.610 ;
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
            RECT 0.775 1.445 2.040 1.615 ;
            RECT 0.835 0.000 1.005 0.765 ;
            RECT 0.835 0.515 1.005 1.205 ;
            RECT 1.065 2.040 1.235 2.890 ;
            RECT 1.065 4.235 1.235 4.925 ;
            RECT 1.235 2.705 1.410 2.890 ;
            RECT 1.295 0.515 1.465 1.205 ;
            RECT 1.295 0.595 3.535 0.765 ;
            RECT 1.295 1.020 1.465 1.615 ;
            RECT 1.410 2.705 1.580 3.395 ;
            RECT 1.755 3.655 1.925 4.420 ;
            RECT 1.755 4.235 1.925 4.925 ;
            RECT 1.870 1.445 2.040 3.825 ;
            RECT 3.365 0.515 3.535 1.205 ;
            RECT 3.365 1.020 3.535 2.040 ;
            RECT 3.595 3.660 3.765 3.825 ;
            RECT 3.825 0.515 3.995 1.205 ;
            RECT 3.825 1.020 3.995 2.635 ;
            RECT 4.055 3.070 4.225 3.400 ;
            RECT 4.055 3.230 4.455 3.400 ;
            RECT 4.285 0.515 4.455 1.205 ;
            RECT 4.285 3.230 4.455 3.825 ;
            RECT 6.355 0.515 6.525 1.205 ;
            RECT 6.585 2.635 6.755 3.400 ;
            RECT 6.585 2.635 7.445 2.805 ;
            RECT 6.585 3.660 6.755 3.825 ;
            RECT 6.585 3.995 6.755 4.760 ;
            RECT 6.585 4.590 7.675 4.760 ;
            RECT 6.815 0.515 6.985 1.205 ;
            RECT 7.045 3.070 7.215 3.400 ;
            RECT 7.045 3.145 8.135 3.315 ;
            RECT 7.045 3.230 7.215 3.825 ;
            RECT 7.275 0.515 7.445 1.205 ;
            RECT 7.275 1.020 7.445 2.805 ;
            RECT 7.505 3.660 7.675 3.990 ;
            RECT 7.505 3.740 7.675 4.760 ;
            RECT 7.735 0.515 7.905 1.205 ;
            RECT 7.735 1.020 7.905 1.615 ;
            RECT 7.735 1.445 10.205 1.615 ;
            RECT 7.965 3.070 8.135 3.400 ;
            RECT 8.195 0.515 8.365 1.205 ;
            RECT 8.425 2.210 8.595 3.825 ;
            RECT 8.425 2.210 10.895 2.380 ;
            RECT 8.655 0.515 8.825 1.205 ;
            RECT 8.885 2.635 9.055 3.315 ;
            RECT 8.885 2.635 10.435 2.805 ;
            RECT 8.885 3.070 9.055 3.400 ;
            RECT 8.885 4.335 10.895 4.420 ;
            RECT 9.055 4.250 10.895 4.335 ;
            RECT 9.115 0.515 9.285 1.205 ;
            RECT 9.575 0.515 9.745 1.205 ;
            RECT 9.805 3.070 9.975 3.400 ;
            RECT 10.035 0.515 10.205 1.205 ;
            RECT 10.035 1.020 10.205 1.615 ;
            RECT 10.265 2.635 10.435 3.825 ;
            RECT 10.495 0.515 10.665 1.205 ;
            RECT 10.495 1.020 10.665 1.615 ;
            RECT 10.725 2.210 10.895 3.315 ;
            RECT 10.725 3.070 10.895 3.400 ;
            RECT 10.955 0.515 11.125 1.205 ;
            RECT 10.955 1.020 11.355 1.190 ;
            RECT 11.125 1.020 11.185 1.205 ;
            RECT 11.185 1.020 11.355 4.845 ;
        LAYER met1 ;
            RECT 0.315 0.905 0.605 1.135 ;
            RECT 0.390 0.950 4.440 1.090 ;
            RECT 1.005 2.010 1.295 2.240 ;
            RECT 1.005 4.220 1.295 4.450 ;
            RECT 1.080 0.950 1.220 2.195 ;
            RECT 1.080 2.960 1.220 4.405 ;
            RECT 3.305 1.840 3.595 2.070 ;
            RECT 3.380 1.885 11.110 2.025 ;
            RECT 3.765 2.435 4.055 2.480 ;
            RECT 4.225 0.905 4.515 1.135 ;
            RECT 4.300 0.950 4.440 1.600 ;
            RECT 4.300 1.460 10.650 1.600 ;
            RECT 6.295 0.990 6.585 1.220 ;
            RECT 6.370 1.035 8.350 1.175 ;
            RECT 6.525 3.200 6.815 3.430 ;
            RECT 6.600 3.245 7.660 3.385 ;
            RECT 6.755 0.565 7.045 0.795 ;
            RECT 6.830 0.610 9.270 0.750 ;
            RECT 7.520 3.245 7.660 4.830 ;
            RECT 7.520 4.690 11.340 4.830 ;
            RECT 8.135 0.990 8.425 1.220 ;
            RECT 8.595 0.990 8.885 1.220 ;
            RECT 8.670 1.035 11.110 1.175 ;
            RECT 9.055 0.565 9.345 0.795 ;
            RECT 9.515 0.565 9.805 0.795 ;
            RECT 9.590 0.610 11.455 0.750 ;
            RECT 9.745 3.200 10.035 3.430 ;
            RECT 9.820 3.245 10.880 3.385 ;
            RECT 10.435 1.415 10.725 1.645 ;
            RECT 10.665 4.220 10.955 4.450 ;
            RECT 10.740 3.245 10.880 4.405 ;
            RECT 10.970 1.035 11.110 2.025 ;
            RECT 11.125 4.645 11.415 4.875 ;
            RECT 11.315 0.610 11.455 2.480 ;
    END
END olrow_pfal__ptoffoli_1
END LIBRARY

