VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE olrow_pfal_site
    CLASS CORE ;
    SYMMETRY X Y ;
    SIZE 0.460 BY 5.440 ;
END olrow_pfal_site
MACRO olrow_pfal__pperes_1_pre
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    SIZE 22.080 BY 5.440 ;
    SYMMETRY X Y ;
    SITE olrow_pfal_site ;
    PIN A_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.905 3.825 3.075 4.335 ;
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
    PIN B_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 7.965 3.825 8.135 4.335 ;
        END
    END B_H
    PIN B_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 7.045 3.825 7.675 3.995 ;
        END
    END B_L
    PIN C_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 15.325 3.825 15.495 4.335 ;
        END
    END C_H
    PIN C_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 14.405 3.825 15.035 3.995 ;
        END
    END C_L
    PIN P_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.365 3.825 3.995 3.995 ;
                RECT 10.265 3.825 10.895 3.995 ;
                RECT 18.085 3.825 18.715 3.995 ;
        END
    END P_H
    PIN P_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.745 3.485 4.915 3.995 ;
                RECT 8.425 3.825 9.055 3.995 ;
                RECT 19.925 3.825 20.555 3.995 ;
        END
    END P_L
    PIN Q_H
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 9.345 3.825 9.515 4.335 ;
                RECT 16.245 3.825 16.875 3.995 ;
        END
    END Q_H
    PIN Q_L
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 9.805 3.485 9.975 3.995 ;
                RECT 17.165 3.825 17.335 4.335 ;
        END
    END Q_L
    PIN R_H
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 19.005 3.825 19.175 4.335 ;
        END
    END R_H
    PIN R_L
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 19.465 3.485 19.635 3.995 ;
        END
    END R_L
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 5.060 0.240 ;
                RECT 5.060 -0.240 11.960 0.240 ;
                RECT 11.960 -0.240 22.080 0.240 ;
        END
    END VGND
    PIN VPC
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 5.060 2.960 ;
                RECT 5.060 2.480 11.960 2.960 ;
                RECT 11.960 2.480 22.080 2.960 ;
        END
    END VPC
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 5.200 5.060 5.680 ;
                RECT 5.060 5.200 11.960 5.680 ;
                RECT 11.960 5.200 22.080 5.680 ;
        END
    END VPWR
    PIN YA_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.145 4.505 0.775 4.675 ;
        END
    END YA_H
    PIN YA_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.145 1.445 0.775 1.615 ;
        END
    END YA_L
    PIN YB_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 5.205 4.505 5.835 4.675 ;
        END
    END YB_H
    PIN YB_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 5.205 1.445 5.835 1.615 ;
        END
    END YB_L
    PIN YC_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 12.105 4.505 12.735 4.675 ;
        END
    END YC_H
    PIN YC_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 12.105 1.445 12.735 1.615 ;
        END
    END YC_L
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
            RECT 5.060 -0.170 11.960 0.170 ;
            RECT 5.060 5.270 11.960 5.610 ;
            RECT 5.320 2.720 5.490 4.420 ;
            RECT 5.320 2.720 6.640 2.890 ;
            RECT 5.320 4.250 5.605 4.420 ;
            RECT 5.320 4.420 5.605 4.505 ;
            RECT 5.435 0.515 5.605 1.205 ;
            RECT 5.435 4.235 5.605 4.505 ;
            RECT 5.435 4.675 5.605 4.925 ;
            RECT 5.665 1.615 5.835 1.780 ;
            RECT 5.780 3.295 5.950 3.985 ;
            RECT 5.780 3.655 6.755 3.825 ;
            RECT 5.835 1.445 6.525 1.615 ;
            RECT 5.895 0.000 6.065 0.765 ;
            RECT 5.895 0.515 6.065 1.205 ;
            RECT 6.125 2.040 6.295 2.890 ;
            RECT 6.125 4.235 6.295 4.925 ;
            RECT 6.295 2.705 6.470 2.890 ;
            RECT 6.355 0.515 6.525 1.205 ;
            RECT 6.355 0.595 7.215 0.765 ;
            RECT 6.355 1.020 6.525 1.615 ;
            RECT 6.470 2.705 6.640 3.395 ;
            RECT 6.585 3.655 6.755 4.420 ;
            RECT 6.585 4.250 6.985 4.420 ;
            RECT 6.755 4.235 6.815 4.420 ;
            RECT 6.815 4.235 6.985 4.925 ;
            RECT 6.815 4.675 11.815 4.845 ;
            RECT 7.045 0.515 7.215 1.205 ;
            RECT 7.045 1.020 7.215 3.400 ;
            RECT 7.275 3.660 7.445 3.825 ;
            RECT 7.505 0.515 7.675 1.205 ;
            RECT 7.505 1.020 7.675 2.635 ;
            RECT 7.735 3.070 7.905 3.400 ;
            RECT 7.735 3.230 8.135 3.400 ;
            RECT 7.965 0.515 8.135 1.205 ;
            RECT 7.965 3.230 8.135 3.825 ;
            RECT 8.655 0.515 8.825 1.205 ;
            RECT 8.655 1.020 8.825 1.615 ;
            RECT 8.655 1.445 10.665 1.615 ;
            RECT 8.885 2.210 9.055 3.825 ;
            RECT 8.885 2.210 11.355 2.380 ;
            RECT 9.115 0.515 9.285 1.205 ;
            RECT 9.345 2.635 9.515 3.315 ;
            RECT 9.345 2.635 10.895 2.805 ;
            RECT 9.345 3.070 9.515 3.400 ;
            RECT 9.345 4.335 11.355 4.420 ;
            RECT 9.515 4.250 11.355 4.335 ;
            RECT 9.575 0.515 9.745 1.205 ;
            RECT 10.035 0.515 10.205 1.205 ;
            RECT 10.265 3.070 10.435 3.400 ;
            RECT 10.495 0.515 10.665 1.205 ;
            RECT 10.495 1.020 10.665 1.615 ;
            RECT 10.725 2.635 10.895 3.825 ;
            RECT 10.955 0.515 11.125 1.205 ;
            RECT 10.955 1.020 11.125 1.615 ;
            RECT 10.955 1.445 11.815 1.615 ;
            RECT 11.185 2.210 11.355 3.315 ;
            RECT 11.185 3.070 11.355 3.400 ;
            RECT 11.415 0.515 11.585 1.205 ;
            RECT 11.645 1.445 11.815 4.845 ;
            RECT 11.960 -0.170 22.080 0.170 ;
            RECT 11.960 5.270 22.080 5.610 ;
            RECT 12.220 2.720 12.390 4.420 ;
            RECT 12.220 2.720 13.540 2.890 ;
            RECT 12.220 4.250 12.505 4.420 ;
            RECT 12.220 4.420 12.505 4.505 ;
            RECT 12.335 0.515 12.505 1.205 ;
            RECT 12.335 4.235 12.505 4.505 ;
            RECT 12.335 4.675 12.505 4.925 ;
            RECT 12.565 1.615 12.735 1.780 ;
            RECT 12.680 3.295 12.850 3.985 ;
            RECT 12.680 3.655 14.000 3.825 ;
            RECT 12.735 1.445 13.425 1.615 ;
            RECT 12.795 0.000 12.965 0.765 ;
            RECT 12.795 0.515 12.965 1.205 ;
            RECT 13.025 2.040 13.195 2.890 ;
            RECT 13.025 4.235 13.195 4.925 ;
            RECT 13.195 2.705 13.370 2.890 ;
            RECT 13.255 0.515 13.425 1.205 ;
            RECT 13.255 0.595 14.575 0.765 ;
            RECT 13.255 1.020 13.425 1.615 ;
            RECT 13.370 2.705 13.540 3.395 ;
            RECT 13.715 3.655 13.885 4.420 ;
            RECT 13.715 4.235 13.885 4.925 ;
            RECT 13.830 0.595 14.000 3.825 ;
            RECT 13.830 1.615 14.575 1.785 ;
            RECT 14.405 0.515 14.575 1.205 ;
            RECT 14.635 3.660 14.805 3.825 ;
            RECT 14.865 0.515 15.035 1.205 ;
            RECT 14.865 1.020 15.035 2.635 ;
            RECT 15.095 3.070 15.265 3.400 ;
            RECT 15.095 3.230 15.495 3.400 ;
            RECT 15.325 0.515 15.495 1.205 ;
            RECT 15.325 1.020 15.955 1.190 ;
            RECT 15.325 3.230 15.495 3.825 ;
            RECT 15.785 1.020 15.955 4.845 ;
            RECT 16.475 0.725 16.645 1.415 ;
            RECT 16.705 3.660 16.875 3.825 ;
            RECT 16.705 3.995 16.875 4.760 ;
            RECT 16.705 4.590 17.795 4.760 ;
            RECT 16.935 0.725 17.105 1.415 ;
            RECT 17.165 3.070 17.335 3.400 ;
            RECT 17.165 3.145 18.255 3.315 ;
            RECT 17.165 3.230 17.335 3.825 ;
            RECT 17.395 0.725 17.565 1.415 ;
            RECT 17.395 1.190 17.565 2.210 ;
            RECT 17.395 2.040 21.245 2.210 ;
            RECT 17.625 3.660 17.795 3.990 ;
            RECT 17.625 3.740 17.795 4.760 ;
            RECT 17.855 0.725 18.025 1.415 ;
            RECT 17.855 1.190 18.025 1.785 ;
            RECT 17.855 1.615 20.325 1.785 ;
            RECT 18.085 3.070 18.255 3.400 ;
            RECT 18.315 0.725 18.485 1.415 ;
            RECT 18.545 3.660 18.715 3.825 ;
            RECT 18.545 3.995 18.715 4.845 ;
            RECT 18.545 4.675 21.475 4.845 ;
            RECT 18.775 0.725 18.945 1.415 ;
            RECT 19.005 2.635 19.175 3.315 ;
            RECT 19.005 2.635 20.555 2.805 ;
            RECT 19.005 3.070 19.175 3.400 ;
            RECT 19.005 4.335 21.015 4.420 ;
            RECT 19.175 4.250 21.015 4.335 ;
            RECT 19.235 0.725 19.405 1.415 ;
            RECT 19.695 0.725 19.865 1.415 ;
            RECT 19.925 3.070 20.095 3.400 ;
            RECT 20.155 0.725 20.325 1.415 ;
            RECT 20.155 1.190 20.325 1.785 ;
            RECT 20.385 2.635 20.555 3.825 ;
            RECT 20.615 0.725 20.785 1.415 ;
            RECT 20.845 3.070 21.015 3.400 ;
            RECT 20.845 3.230 21.475 3.400 ;
            RECT 21.075 0.725 21.245 1.415 ;
            RECT 21.075 1.190 21.245 2.210 ;
            RECT 21.305 3.230 21.475 4.845 ;
            RECT 21.765 1.190 21.935 4.845 ;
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
            RECT 3.305 3.750 3.595 4.070 ;
            RECT 3.535 1.415 3.825 1.645 ;
            RECT 3.995 0.990 4.285 1.220 ;
            RECT 4.070 1.035 4.210 2.480 ;
            RECT 4.685 3.410 4.975 3.730 ;
            RECT 5.375 0.905 5.665 1.135 ;
            RECT 5.450 0.950 9.270 1.090 ;
            RECT 6.065 2.010 6.355 2.240 ;
            RECT 6.065 4.220 6.355 4.450 ;
            RECT 6.140 0.950 6.280 2.195 ;
            RECT 6.140 2.960 6.280 4.405 ;
            RECT 6.525 3.625 6.815 3.855 ;
            RECT 6.600 3.245 6.740 3.810 ;
            RECT 6.600 3.245 7.200 3.385 ;
            RECT 6.985 3.200 7.275 3.430 ;
            RECT 7.445 2.435 7.735 2.480 ;
            RECT 7.905 0.905 8.195 1.135 ;
            RECT 8.365 3.750 8.655 4.070 ;
            RECT 8.810 4.630 9.130 4.890 ;
            RECT 8.840 3.750 9.100 4.070 ;
            RECT 8.900 3.840 9.040 4.830 ;
            RECT 9.055 0.905 9.345 1.135 ;
            RECT 9.285 3.750 9.575 4.070 ;
            RECT 9.515 0.565 9.805 0.795 ;
            RECT 9.590 0.610 11.570 0.750 ;
            RECT 9.745 3.410 10.035 3.730 ;
            RECT 9.975 0.990 10.265 1.220 ;
            RECT 10.050 1.035 10.190 2.480 ;
            RECT 10.205 3.200 10.495 3.430 ;
            RECT 10.205 3.750 10.495 4.070 ;
            RECT 10.280 3.245 11.340 3.385 ;
            RECT 11.125 4.220 11.415 4.450 ;
            RECT 11.200 3.245 11.340 4.405 ;
            RECT 11.355 0.565 11.645 0.795 ;
            RECT 12.275 0.905 12.565 1.135 ;
            RECT 12.350 0.950 15.480 1.090 ;
            RECT 12.965 2.010 13.255 2.240 ;
            RECT 12.965 4.220 13.255 4.450 ;
            RECT 13.040 0.950 13.180 2.195 ;
            RECT 13.040 2.960 13.180 4.405 ;
            RECT 14.345 1.585 14.635 1.815 ;
            RECT 14.420 1.630 18.930 1.770 ;
            RECT 14.805 2.435 15.095 2.480 ;
            RECT 15.265 0.905 15.555 1.135 ;
            RECT 15.725 4.645 16.015 4.875 ;
            RECT 15.740 3.410 16.000 3.730 ;
            RECT 15.800 3.415 16.860 3.555 ;
            RECT 15.800 4.690 21.920 4.830 ;
            RECT 16.185 3.750 16.475 4.070 ;
            RECT 16.415 1.160 16.705 1.390 ;
            RECT 16.490 1.205 18.470 1.345 ;
            RECT 16.660 3.555 16.860 3.665 ;
            RECT 16.660 3.665 16.920 3.985 ;
            RECT 16.720 3.415 16.860 3.895 ;
            RECT 16.875 0.735 17.165 0.965 ;
            RECT 16.950 0.780 19.390 0.920 ;
            RECT 17.105 3.750 17.395 4.070 ;
            RECT 18.025 3.750 18.315 4.070 ;
            RECT 18.255 1.160 18.545 1.390 ;
            RECT 18.715 1.160 19.005 1.390 ;
            RECT 18.790 1.205 18.930 1.770 ;
            RECT 19.175 0.735 19.465 0.965 ;
            RECT 19.635 1.160 19.925 1.390 ;
            RECT 19.710 1.205 19.850 2.480 ;
            RECT 19.865 3.200 20.155 3.430 ;
            RECT 19.865 3.750 20.155 4.070 ;
            RECT 19.940 3.245 21.000 3.385 ;
            RECT 20.555 1.160 20.845 1.390 ;
            RECT 20.630 1.205 21.920 1.345 ;
            RECT 20.785 4.220 21.075 4.450 ;
            RECT 20.860 3.245 21.000 4.405 ;
            RECT 21.735 1.130 21.965 1.420 ;
            RECT 21.735 4.615 21.965 4.905 ;
        LAYER met2 ;
            RECT 3.320 3.750 3.580 4.070 ;
            RECT 3.380 3.925 3.520 4.405 ;
            RECT 3.380 4.265 18.240 4.405 ;
            RECT 4.700 3.410 4.960 3.730 ;
            RECT 4.760 3.585 4.900 3.895 ;
            RECT 4.760 3.730 4.960 3.755 ;
            RECT 4.760 3.755 8.580 3.895 ;
            RECT 8.380 3.750 8.640 4.070 ;
            RECT 8.440 3.840 9.040 3.980 ;
            RECT 8.810 3.780 9.130 4.040 ;
            RECT 8.810 4.630 9.130 4.890 ;
            RECT 8.900 4.690 20.080 4.830 ;
            RECT 9.300 3.750 9.560 4.070 ;
            RECT 9.360 3.075 9.500 3.895 ;
            RECT 9.360 3.075 16.400 3.215 ;
            RECT 9.760 3.410 10.020 3.730 ;
            RECT 9.820 3.415 15.940 3.555 ;
            RECT 10.220 3.750 10.480 4.070 ;
            RECT 10.280 3.925 10.420 4.405 ;
            RECT 15.710 3.440 16.030 3.700 ;
            RECT 15.800 3.415 15.940 3.640 ;
            RECT 16.200 3.750 16.460 4.070 ;
            RECT 16.260 3.075 16.400 3.895 ;
            RECT 16.630 3.695 16.950 3.955 ;
            RECT 16.720 3.755 17.320 3.895 ;
            RECT 17.120 3.750 17.380 4.070 ;
            RECT 18.040 3.750 18.300 4.070 ;
            RECT 18.100 3.925 18.240 4.405 ;
            RECT 19.880 3.750 20.140 4.070 ;
            RECT 19.940 3.925 20.080 4.830 ;
    END
END olrow_pfal__pperes_1_pre
END LIBRARY

