VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE olrow_pfal_site
    CLASS CORE ;
    SYMMETRY X Y ;
    SIZE 0.460 BY 5.440 ;
END olrow_pfal_site
MACRO olrow_pfal__pandxor_2
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    SIZE 17.020 BY 5.440 ;
    SYMMETRY X Y ;
    SITE olrow_pfal_site ;
    PIN A_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.365 3.825 3.995 3.995 ;
        END
    END A_H
    PIN A_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 7.965 3.825 8.595 3.995 ;
        END
    END A_L
    PIN B_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 7.045 3.825 7.675 3.995 ;
        END
    END B_H
    PIN B_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 5.205 3.825 5.835 3.995 ;
        END
    END B_L
    PIN C_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 6.125 3.825 6.755 3.995 ;
        END
    END C_H
    PIN C_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 11.185 3.825 11.815 3.995 ;
        END
    END C_L
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 17.020 0.240 ;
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
                RECT 0.000 2.480 17.020 2.960 ;
        END
    END VPC
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 5.200 17.020 5.680 ;
        END
    END VPWR
    PIN Y_H
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.145 1.445 0.775 1.615 ;
        END
    END Y_H
    PIN Y_L
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.145 3.485 0.775 3.655 ;
        END
    END Y_L
    OBS
        LAYER li1 ;
            RECT 0.000 -0.170 17.020 0.170 ;
            RECT 0.000 5.270 17.020 5.610 ;
            RECT 0.375 0.000 0.545 0.765 ;
            RECT 0.375 0.515 0.545 1.205 ;
            RECT 0.375 4.235 0.545 4.925 ;
            RECT 0.605 1.615 0.775 1.780 ;
            RECT 0.605 1.615 1.235 1.700 ;
            RECT 0.720 3.295 0.890 3.485 ;
            RECT 0.720 3.315 1.580 3.485 ;
            RECT 0.720 3.655 0.890 3.985 ;
            RECT 0.775 1.530 1.235 1.615 ;
            RECT 0.775 3.485 0.890 3.655 ;
            RECT 0.835 0.515 1.005 1.205 ;
            RECT 1.065 1.530 1.235 2.210 ;
            RECT 1.065 2.040 1.235 2.370 ;
            RECT 1.065 4.235 1.235 4.925 ;
            RECT 1.065 4.250 1.350 4.420 ;
            RECT 1.180 3.740 1.350 4.420 ;
            RECT 1.180 3.740 2.270 3.910 ;
            RECT 1.295 0.000 1.465 0.765 ;
            RECT 1.295 0.515 1.465 1.205 ;
            RECT 1.410 2.705 1.580 3.395 ;
            RECT 1.410 2.720 2.155 2.890 ;
            RECT 1.410 3.145 1.580 3.485 ;
            RECT 1.525 1.450 1.695 1.780 ;
            RECT 1.525 1.530 2.385 1.700 ;
            RECT 1.755 0.515 1.925 1.205 ;
            RECT 1.755 4.235 1.925 4.925 ;
            RECT 1.985 1.530 2.155 2.890 ;
            RECT 2.100 3.295 2.270 3.985 ;
            RECT 2.100 3.315 2.960 3.485 ;
            RECT 2.215 0.000 2.385 0.765 ;
            RECT 2.215 0.515 2.385 1.205 ;
            RECT 2.445 4.235 2.615 4.925 ;
            RECT 2.445 4.250 2.730 4.420 ;
            RECT 2.560 3.825 2.730 4.420 ;
            RECT 2.790 2.040 2.960 2.890 ;
            RECT 2.790 2.040 3.995 2.210 ;
            RECT 2.790 2.705 2.960 3.395 ;
            RECT 2.790 3.145 2.960 3.485 ;
            RECT 3.135 4.235 3.305 4.925 ;
            RECT 3.365 0.515 3.535 1.205 ;
            RECT 3.595 3.660 3.765 3.825 ;
            RECT 3.765 3.660 3.825 3.825 ;
            RECT 3.825 0.515 3.995 1.205 ;
            RECT 3.825 1.020 3.995 2.210 ;
            RECT 3.825 1.445 8.825 1.615 ;
            RECT 3.825 3.230 3.995 3.825 ;
            RECT 3.825 3.230 4.225 3.400 ;
            RECT 3.825 3.995 3.995 4.420 ;
            RECT 3.825 4.250 15.495 4.420 ;
            RECT 4.055 3.070 4.225 3.400 ;
            RECT 4.285 0.515 4.455 1.205 ;
            RECT 4.515 2.040 4.685 3.570 ;
            RECT 4.745 3.825 5.205 3.995 ;
            RECT 5.435 0.515 5.605 1.205 ;
            RECT 5.665 3.230 5.835 3.825 ;
            RECT 5.665 3.230 6.295 3.400 ;
            RECT 5.895 0.515 6.065 1.205 ;
            RECT 5.895 1.870 9.975 2.040 ;
            RECT 6.125 3.070 6.295 3.400 ;
            RECT 6.355 0.515 6.525 1.205 ;
            RECT 6.585 3.230 6.755 3.825 ;
            RECT 6.585 3.230 7.215 3.400 ;
            RECT 6.815 0.515 6.985 1.205 ;
            RECT 7.045 3.070 7.215 3.400 ;
            RECT 7.275 0.515 7.445 1.205 ;
            RECT 7.505 3.230 7.675 3.825 ;
            RECT 7.505 3.230 8.135 3.400 ;
            RECT 7.735 0.515 7.905 1.205 ;
            RECT 7.965 2.635 8.135 3.315 ;
            RECT 7.965 2.635 11.125 2.805 ;
            RECT 7.965 3.070 8.135 3.400 ;
            RECT 8.195 0.515 8.365 1.205 ;
            RECT 8.425 3.230 8.595 3.825 ;
            RECT 8.425 3.230 10.665 3.400 ;
            RECT 8.655 0.515 8.825 1.205 ;
            RECT 8.655 1.020 8.825 1.615 ;
            RECT 8.885 3.070 9.055 3.400 ;
            RECT 9.115 0.515 9.285 1.205 ;
            RECT 9.805 0.595 9.975 2.040 ;
            RECT 10.035 3.740 10.665 3.910 ;
            RECT 10.265 0.515 10.435 1.205 ;
            RECT 10.265 1.020 10.435 1.615 ;
            RECT 10.265 1.445 14.115 1.615 ;
            RECT 10.495 3.660 10.665 3.990 ;
            RECT 10.725 0.515 10.895 1.205 ;
            RECT 10.955 2.635 11.125 3.315 ;
            RECT 10.955 3.070 11.125 3.400 ;
            RECT 11.185 0.515 11.355 1.205 ;
            RECT 11.185 1.020 11.355 1.615 ;
            RECT 11.415 3.660 11.585 3.825 ;
            RECT 11.585 3.660 11.645 3.825 ;
            RECT 11.645 0.515 11.815 1.205 ;
            RECT 11.645 3.230 11.815 3.825 ;
            RECT 11.645 3.230 12.045 3.400 ;
            RECT 11.875 3.070 12.045 3.400 ;
            RECT 12.105 0.515 12.275 1.205 ;
            RECT 12.105 1.020 12.275 1.615 ;
            RECT 12.335 3.230 12.505 3.910 ;
            RECT 12.335 3.230 12.965 3.400 ;
            RECT 12.335 3.660 12.505 3.990 ;
            RECT 12.565 0.515 12.735 1.205 ;
            RECT 12.795 3.070 12.965 3.400 ;
            RECT 13.025 0.515 13.195 1.205 ;
            RECT 13.025 1.020 13.195 1.615 ;
            RECT 13.255 3.230 13.425 3.910 ;
            RECT 13.255 3.230 13.885 3.400 ;
            RECT 13.255 3.660 13.425 3.990 ;
            RECT 13.485 0.515 13.655 1.205 ;
            RECT 13.715 3.070 13.885 3.400 ;
            RECT 13.945 0.515 14.115 1.205 ;
            RECT 13.945 1.020 14.115 1.615 ;
            RECT 14.405 1.020 14.575 3.400 ;
            RECT 14.405 1.445 15.725 1.615 ;
            RECT 15.095 0.515 15.265 1.205 ;
            RECT 15.325 3.230 15.495 4.420 ;
            RECT 15.325 3.230 15.955 3.400 ;
            RECT 15.555 0.515 15.725 1.205 ;
            RECT 15.555 1.020 15.725 1.615 ;
            RECT 15.785 3.070 15.955 3.400 ;
            RECT 16.015 0.515 16.185 1.205 ;
        LAYER met1 ;
            RECT 0.315 4.220 0.605 4.450 ;
            RECT 0.390 4.265 1.910 4.405 ;
            RECT 0.775 0.565 1.065 0.795 ;
            RECT 0.850 0.610 2.370 0.750 ;
            RECT 1.005 2.010 1.295 2.240 ;
            RECT 1.080 2.055 2.945 2.195 ;
            RECT 1.080 2.960 1.220 4.405 ;
            RECT 1.695 0.990 1.985 1.220 ;
            RECT 1.695 4.220 1.985 4.450 ;
            RECT 1.770 1.035 1.910 2.195 ;
            RECT 1.770 4.265 1.910 4.490 ;
            RECT 1.770 4.350 3.290 4.490 ;
            RECT 2.155 1.500 2.445 1.730 ;
            RECT 2.230 0.610 2.370 1.685 ;
            RECT 2.230 1.545 4.670 1.685 ;
            RECT 2.500 3.795 2.790 4.025 ;
            RECT 2.575 3.415 2.715 3.980 ;
            RECT 2.575 3.415 4.670 3.555 ;
            RECT 2.730 2.010 3.020 2.240 ;
            RECT 3.075 4.305 3.365 4.535 ;
            RECT 3.305 0.565 3.595 0.795 ;
            RECT 3.380 0.610 4.440 0.750 ;
            RECT 4.225 0.565 4.515 0.795 ;
            RECT 4.300 0.610 4.440 1.175 ;
            RECT 4.300 1.035 6.050 1.175 ;
            RECT 4.300 3.415 4.440 4.745 ;
            RECT 4.300 4.605 14.560 4.745 ;
            RECT 4.440 3.415 4.455 3.600 ;
            RECT 4.455 2.010 4.745 2.240 ;
            RECT 4.455 3.370 4.745 3.600 ;
            RECT 4.530 1.545 4.670 2.195 ;
            RECT 4.685 3.795 4.975 4.025 ;
            RECT 4.760 3.840 4.900 4.405 ;
            RECT 4.760 4.265 12.490 4.405 ;
            RECT 5.375 0.565 5.665 0.795 ;
            RECT 5.450 0.610 9.270 0.750 ;
            RECT 5.835 0.990 6.125 1.220 ;
            RECT 5.835 1.840 6.125 2.070 ;
            RECT 5.910 1.035 6.050 2.025 ;
            RECT 6.295 0.565 6.585 0.795 ;
            RECT 6.755 0.990 7.045 1.220 ;
            RECT 6.830 1.035 6.970 2.480 ;
            RECT 7.215 0.565 7.505 0.795 ;
            RECT 7.675 0.990 7.965 1.220 ;
            RECT 7.750 1.035 11.340 1.175 ;
            RECT 7.905 3.200 8.195 3.430 ;
            RECT 7.980 3.245 10.190 3.385 ;
            RECT 8.135 0.565 8.425 0.795 ;
            RECT 9.055 0.565 9.345 0.795 ;
            RECT 9.745 0.565 10.035 0.795 ;
            RECT 9.820 0.610 10.880 0.750 ;
            RECT 9.975 3.710 10.265 3.940 ;
            RECT 10.050 3.245 10.190 3.895 ;
            RECT 10.435 3.200 10.725 3.430 ;
            RECT 10.510 3.245 13.410 3.385 ;
            RECT 10.665 0.565 10.955 0.795 ;
            RECT 11.200 0.610 11.340 1.175 ;
            RECT 11.200 0.610 16.170 0.750 ;
            RECT 11.585 0.990 11.875 1.220 ;
            RECT 11.660 1.035 11.800 2.480 ;
            RECT 12.275 3.710 12.565 3.940 ;
            RECT 12.350 3.755 12.490 4.405 ;
            RECT 12.505 0.565 12.795 0.795 ;
            RECT 13.195 3.200 13.485 3.430 ;
            RECT 13.425 0.990 13.715 1.220 ;
            RECT 13.500 1.035 14.560 1.175 ;
            RECT 14.345 0.990 14.635 1.220 ;
            RECT 14.345 3.200 14.635 3.430 ;
            RECT 14.420 3.245 14.560 4.745 ;
            RECT 15.035 0.565 15.325 0.795 ;
            RECT 15.955 0.565 16.245 0.795 ;
    END
END olrow_pfal__pandxor_2
END LIBRARY

