VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE olrow_pfal_site
    CLASS CORE ;
    SYMMETRY X Y ;
    SIZE 0.460 BY 5.440 ;
END olrow_pfal_site
MACRO olrow_pfal__prmaj_1_pre
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    SIZE 23.460 BY 5.440 ;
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
                RECT 10.725 3.825 10.895 4.335 ;
        END
    END B_H
    PIN B_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 9.805 3.825 10.435 3.995 ;
        END
    END B_L
    PIN C_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 18.545 3.825 18.715 4.335 ;
        END
    END C_H
    PIN C_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 17.625 3.825 18.255 3.995 ;
        END
    END C_L
    PIN P_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 6.125 3.825 6.755 3.995 ;
                RECT 13.945 3.825 14.575 3.995 ;
                RECT 21.765 3.825 22.395 3.995 ;
        END
    END P_H
    PIN P_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 7.045 3.825 7.215 4.335 ;
                RECT 14.865 3.825 15.035 4.335 ;
                RECT 22.685 3.825 22.855 4.335 ;
        END
    END P_L
    PIN Q_H
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.285 3.825 4.455 4.335 ;
                RECT 11.185 3.825 11.815 3.995 ;
                RECT 20.385 3.485 20.555 3.995 ;
        END
    END Q_H
    PIN Q_L
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.365 3.825 3.995 3.995 ;
                RECT 12.105 3.825 12.275 4.335 ;
                RECT 21.305 3.485 21.475 3.995 ;
        END
    END Q_L
    PIN R_H
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.745 3.485 4.915 3.995 ;
                RECT 12.565 3.485 12.735 3.995 ;
                RECT 19.925 3.825 20.095 4.335 ;
        END
    END R_H
    PIN R_L
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 5.665 3.485 5.835 3.995 ;
                RECT 13.485 3.485 13.655 3.995 ;
                RECT 19.005 3.825 19.635 3.995 ;
        END
    END R_L
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 7.820 0.240 ;
                RECT 7.820 -0.240 15.640 0.240 ;
                RECT 15.640 -0.240 23.460 0.240 ;
        END
    END VGND
    PIN VPC
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 7.820 2.960 ;
                RECT 7.820 2.480 15.640 2.960 ;
                RECT 15.640 2.480 23.460 2.960 ;
        END
    END VPC
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 5.200 7.820 5.680 ;
                RECT 7.820 5.200 15.640 5.680 ;
                RECT 15.640 5.200 23.460 5.680 ;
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
                RECT 7.965 4.505 8.595 4.675 ;
        END
    END YB_H
    PIN YB_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 7.965 1.445 8.595 1.615 ;
        END
    END YB_L
    PIN YC_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 15.785 4.505 16.415 4.675 ;
        END
    END YC_H
    PIN YC_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 15.785 1.445 16.415 1.615 ;
        END
    END YC_L
    OBS
        LAYER li1 ;
            RECT 0.000 -0.170 7.820 0.170 ;
            RECT 0.000 5.270 7.820 5.610 ;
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
            RECT 2.905 3.230 3.075 3.825 ;
            RECT 3.595 0.515 3.765 1.205 ;
            RECT 3.595 1.020 3.765 1.615 ;
            RECT 3.825 3.660 3.995 3.825 ;
            RECT 4.055 0.515 4.225 1.205 ;
            RECT 4.055 1.020 4.225 1.615 ;
            RECT 4.055 1.445 6.295 1.615 ;
            RECT 4.285 3.070 4.455 3.400 ;
            RECT 4.285 3.230 4.455 3.825 ;
            RECT 4.515 0.515 4.685 1.205 ;
            RECT 4.975 0.515 5.145 1.205 ;
            RECT 5.205 3.070 5.375 3.400 ;
            RECT 5.205 3.230 5.375 3.655 ;
            RECT 5.205 3.485 5.665 3.655 ;
            RECT 5.435 0.515 5.605 1.205 ;
            RECT 6.125 0.515 6.295 1.205 ;
            RECT 6.125 1.020 6.295 1.615 ;
            RECT 6.355 3.660 6.525 3.825 ;
            RECT 6.585 0.515 6.755 1.205 ;
            RECT 6.815 3.070 6.985 3.400 ;
            RECT 6.815 3.230 7.215 3.400 ;
            RECT 7.045 0.515 7.215 1.205 ;
            RECT 7.045 3.230 7.215 3.825 ;
            RECT 7.820 -0.170 15.640 0.170 ;
            RECT 7.820 5.270 15.640 5.610 ;
            RECT 8.080 2.720 8.250 4.420 ;
            RECT 8.080 2.720 9.400 2.890 ;
            RECT 8.080 4.250 8.365 4.420 ;
            RECT 8.080 4.420 8.365 4.505 ;
            RECT 8.195 0.515 8.365 1.205 ;
            RECT 8.195 4.235 8.365 4.505 ;
            RECT 8.195 4.675 8.365 4.925 ;
            RECT 8.425 1.615 8.595 1.780 ;
            RECT 8.540 3.295 8.710 3.985 ;
            RECT 8.540 3.655 9.515 3.825 ;
            RECT 8.595 1.445 9.285 1.615 ;
            RECT 8.655 0.000 8.825 0.765 ;
            RECT 8.655 0.515 8.825 1.205 ;
            RECT 8.885 2.040 9.055 2.890 ;
            RECT 8.885 4.235 9.055 4.925 ;
            RECT 9.055 2.705 9.230 2.890 ;
            RECT 9.115 0.515 9.285 1.205 ;
            RECT 9.115 0.595 9.975 0.765 ;
            RECT 9.115 1.020 9.285 1.615 ;
            RECT 9.230 2.705 9.400 3.395 ;
            RECT 9.345 3.655 9.515 4.420 ;
            RECT 9.345 4.250 9.745 4.420 ;
            RECT 9.515 4.235 9.575 4.420 ;
            RECT 9.575 4.235 9.745 4.925 ;
            RECT 9.805 0.515 9.975 1.205 ;
            RECT 9.805 1.020 9.975 3.400 ;
            RECT 10.035 3.660 10.205 3.825 ;
            RECT 10.265 0.515 10.435 1.205 ;
            RECT 10.265 1.020 10.435 2.635 ;
            RECT 10.495 3.070 10.665 3.400 ;
            RECT 10.495 3.230 10.895 3.400 ;
            RECT 10.725 0.515 10.895 1.205 ;
            RECT 10.725 3.230 10.895 3.825 ;
            RECT 11.415 0.515 11.585 1.205 ;
            RECT 11.415 1.020 11.585 1.615 ;
            RECT 11.645 3.660 11.815 3.825 ;
            RECT 11.875 0.515 12.045 1.205 ;
            RECT 11.875 1.020 12.045 1.615 ;
            RECT 11.875 1.445 14.115 1.615 ;
            RECT 12.105 3.070 12.275 3.400 ;
            RECT 12.105 3.230 12.275 3.825 ;
            RECT 12.335 0.515 12.505 1.205 ;
            RECT 12.795 0.515 12.965 1.205 ;
            RECT 13.025 3.070 13.195 3.400 ;
            RECT 13.025 3.230 13.195 3.655 ;
            RECT 13.025 3.485 13.485 3.655 ;
            RECT 13.255 0.515 13.425 1.205 ;
            RECT 13.945 0.515 14.115 1.205 ;
            RECT 13.945 1.020 14.115 1.615 ;
            RECT 14.175 3.660 14.345 3.825 ;
            RECT 14.405 0.515 14.575 1.205 ;
            RECT 14.635 3.070 14.805 3.400 ;
            RECT 14.635 3.230 15.035 3.400 ;
            RECT 14.865 0.515 15.035 1.205 ;
            RECT 14.865 3.230 15.035 3.825 ;
            RECT 15.640 -0.170 23.460 0.170 ;
            RECT 15.640 5.270 23.460 5.610 ;
            RECT 15.900 2.720 16.070 4.420 ;
            RECT 15.900 2.720 17.220 2.890 ;
            RECT 15.900 4.250 16.185 4.420 ;
            RECT 15.900 4.420 16.185 4.505 ;
            RECT 16.015 0.515 16.185 1.205 ;
            RECT 16.015 4.235 16.185 4.505 ;
            RECT 16.015 4.675 16.185 4.925 ;
            RECT 16.245 1.615 16.415 1.780 ;
            RECT 16.360 3.295 16.530 3.985 ;
            RECT 16.360 3.655 17.335 3.825 ;
            RECT 16.415 1.445 17.105 1.615 ;
            RECT 16.475 0.000 16.645 0.765 ;
            RECT 16.475 0.515 16.645 1.205 ;
            RECT 16.705 2.040 16.875 2.890 ;
            RECT 16.705 4.235 16.875 4.925 ;
            RECT 16.875 2.705 17.050 2.890 ;
            RECT 16.935 0.515 17.105 1.205 ;
            RECT 16.935 0.595 17.795 0.765 ;
            RECT 16.935 1.020 17.105 1.615 ;
            RECT 17.050 2.705 17.220 3.395 ;
            RECT 17.165 3.655 17.335 4.420 ;
            RECT 17.165 4.250 17.565 4.420 ;
            RECT 17.335 4.235 17.395 4.420 ;
            RECT 17.395 4.235 17.565 4.925 ;
            RECT 17.625 0.515 17.795 1.205 ;
            RECT 17.625 1.020 17.795 3.400 ;
            RECT 17.855 3.660 18.025 3.825 ;
            RECT 18.085 0.515 18.255 1.205 ;
            RECT 18.085 1.020 18.255 2.635 ;
            RECT 18.315 3.070 18.485 3.400 ;
            RECT 18.315 3.230 18.715 3.400 ;
            RECT 18.545 0.515 18.715 1.205 ;
            RECT 18.545 3.230 18.715 3.825 ;
            RECT 19.235 0.515 19.405 1.205 ;
            RECT 19.235 1.020 19.405 1.615 ;
            RECT 19.465 3.660 19.635 3.825 ;
            RECT 19.695 0.515 19.865 1.205 ;
            RECT 19.695 1.020 19.865 1.615 ;
            RECT 19.695 1.445 21.935 1.615 ;
            RECT 19.925 3.070 20.095 3.400 ;
            RECT 19.925 3.230 20.095 3.825 ;
            RECT 20.155 0.515 20.325 1.205 ;
            RECT 20.615 0.515 20.785 1.205 ;
            RECT 20.845 3.070 21.015 3.400 ;
            RECT 20.845 3.230 21.015 3.655 ;
            RECT 20.845 3.485 21.305 3.655 ;
            RECT 21.075 0.515 21.245 1.205 ;
            RECT 21.765 0.515 21.935 1.205 ;
            RECT 21.765 1.020 21.935 1.615 ;
            RECT 21.995 3.660 22.165 3.825 ;
            RECT 22.225 0.515 22.395 1.205 ;
            RECT 22.455 3.070 22.625 3.400 ;
            RECT 22.455 3.230 22.855 3.400 ;
            RECT 22.685 0.515 22.855 1.205 ;
            RECT 22.685 3.230 22.855 3.825 ;
        LAYER met1 ;
            RECT 0.315 0.905 0.605 1.135 ;
            RECT 0.390 0.950 4.670 1.090 ;
            RECT 1.005 2.010 1.295 2.240 ;
            RECT 1.005 4.220 1.295 4.450 ;
            RECT 1.080 0.950 1.220 2.195 ;
            RECT 1.080 2.960 1.220 4.405 ;
            RECT 1.465 3.625 1.755 3.855 ;
            RECT 1.540 3.245 1.680 3.810 ;
            RECT 1.540 3.245 2.140 3.385 ;
            RECT 1.925 1.415 2.215 1.645 ;
            RECT 1.925 3.200 2.215 3.430 ;
            RECT 2.000 1.460 5.590 1.600 ;
            RECT 2.385 2.435 2.675 2.480 ;
            RECT 2.845 0.905 3.135 1.135 ;
            RECT 3.305 3.750 3.595 4.070 ;
            RECT 3.535 1.415 3.825 1.645 ;
            RECT 3.750 4.715 4.070 4.975 ;
            RECT 3.780 3.835 4.040 4.155 ;
            RECT 3.840 3.925 3.980 4.915 ;
            RECT 4.225 3.750 4.515 4.070 ;
            RECT 4.455 0.905 4.745 1.135 ;
            RECT 4.685 3.410 4.975 3.730 ;
            RECT 4.915 0.565 5.205 0.795 ;
            RECT 4.990 0.610 7.200 0.750 ;
            RECT 5.130 3.865 5.450 4.125 ;
            RECT 5.130 4.630 5.450 4.890 ;
            RECT 5.160 3.155 5.420 3.475 ;
            RECT 5.220 3.245 5.360 4.830 ;
            RECT 5.375 0.990 5.665 1.220 ;
            RECT 5.450 1.035 5.590 1.600 ;
            RECT 5.605 3.410 5.895 3.730 ;
            RECT 6.065 3.750 6.355 4.070 ;
            RECT 6.510 4.630 6.830 4.890 ;
            RECT 6.525 0.990 6.815 1.220 ;
            RECT 6.540 3.410 6.800 3.730 ;
            RECT 6.600 1.035 6.740 2.480 ;
            RECT 6.600 3.500 6.740 4.830 ;
            RECT 6.985 0.565 7.275 0.795 ;
            RECT 6.985 3.750 7.275 4.070 ;
            RECT 8.135 0.905 8.425 1.135 ;
            RECT 8.210 0.950 12.490 1.090 ;
            RECT 8.825 2.010 9.115 2.240 ;
            RECT 8.825 4.220 9.115 4.450 ;
            RECT 8.900 0.950 9.040 2.195 ;
            RECT 8.900 2.960 9.040 4.405 ;
            RECT 9.285 3.625 9.575 3.855 ;
            RECT 9.360 3.245 9.500 3.810 ;
            RECT 9.360 3.245 9.960 3.385 ;
            RECT 9.745 1.415 10.035 1.645 ;
            RECT 9.745 3.200 10.035 3.430 ;
            RECT 9.820 1.460 13.410 1.600 ;
            RECT 10.205 2.435 10.495 2.480 ;
            RECT 10.220 4.685 10.480 5.005 ;
            RECT 10.280 3.415 10.420 4.915 ;
            RECT 10.280 3.415 11.800 3.555 ;
            RECT 10.650 4.630 10.970 4.890 ;
            RECT 10.665 0.905 10.955 1.135 ;
            RECT 10.680 3.750 10.940 4.070 ;
            RECT 10.740 3.840 10.880 4.830 ;
            RECT 11.125 3.750 11.415 4.070 ;
            RECT 11.355 1.415 11.645 1.645 ;
            RECT 11.600 3.555 11.800 3.665 ;
            RECT 11.600 3.665 11.860 3.985 ;
            RECT 11.660 3.415 11.800 3.895 ;
            RECT 12.045 3.750 12.335 4.070 ;
            RECT 12.275 0.905 12.565 1.135 ;
            RECT 12.505 3.410 12.795 3.730 ;
            RECT 12.735 0.565 13.025 0.795 ;
            RECT 12.810 0.610 15.020 0.750 ;
            RECT 12.980 3.495 13.240 3.815 ;
            RECT 13.040 3.585 13.180 4.405 ;
            RECT 13.040 4.265 14.560 4.405 ;
            RECT 13.195 0.990 13.485 1.220 ;
            RECT 13.270 1.035 13.410 1.600 ;
            RECT 13.425 3.410 13.715 3.730 ;
            RECT 13.885 3.750 14.175 4.070 ;
            RECT 14.345 0.990 14.635 1.220 ;
            RECT 14.420 1.035 14.560 2.480 ;
            RECT 14.420 3.415 14.560 4.405 ;
            RECT 14.420 3.415 15.480 3.555 ;
            RECT 14.790 3.780 15.110 4.040 ;
            RECT 14.790 4.630 15.110 4.890 ;
            RECT 14.805 0.565 15.095 0.795 ;
            RECT 14.805 3.750 15.095 4.070 ;
            RECT 14.880 3.840 15.020 4.830 ;
            RECT 15.280 3.750 15.540 4.070 ;
            RECT 15.340 3.415 15.480 3.980 ;
            RECT 15.955 0.905 16.245 1.135 ;
            RECT 16.030 0.950 20.310 1.090 ;
            RECT 16.645 2.010 16.935 2.240 ;
            RECT 16.645 4.220 16.935 4.450 ;
            RECT 16.720 0.950 16.860 2.195 ;
            RECT 16.720 2.960 16.860 4.405 ;
            RECT 17.105 3.625 17.395 3.855 ;
            RECT 17.180 3.245 17.320 3.810 ;
            RECT 17.180 3.245 17.780 3.385 ;
            RECT 17.565 1.415 17.855 1.645 ;
            RECT 17.565 3.200 17.855 3.430 ;
            RECT 17.640 1.460 21.230 1.600 ;
            RECT 18.025 2.435 18.315 2.480 ;
            RECT 18.485 0.905 18.775 1.135 ;
            RECT 18.500 3.750 18.760 4.070 ;
            RECT 18.560 3.415 18.700 3.980 ;
            RECT 18.560 3.415 19.620 3.555 ;
            RECT 18.945 3.750 19.235 4.070 ;
            RECT 19.175 1.415 19.465 1.645 ;
            RECT 19.420 3.750 19.680 4.070 ;
            RECT 19.480 3.415 19.620 3.980 ;
            RECT 19.865 3.750 20.155 4.070 ;
            RECT 20.095 0.905 20.385 1.135 ;
            RECT 20.325 3.410 20.615 3.730 ;
            RECT 20.555 0.565 20.845 0.795 ;
            RECT 20.630 0.610 22.840 0.750 ;
            RECT 21.015 0.990 21.305 1.220 ;
            RECT 21.090 1.035 21.230 1.600 ;
            RECT 21.245 3.410 21.535 3.730 ;
            RECT 21.705 3.750 21.995 4.070 ;
            RECT 22.150 4.630 22.470 4.890 ;
            RECT 22.165 0.990 22.455 1.220 ;
            RECT 22.180 3.835 22.440 4.155 ;
            RECT 22.240 1.035 22.380 2.480 ;
            RECT 22.240 3.925 22.380 4.830 ;
            RECT 22.625 0.565 22.915 0.795 ;
            RECT 22.625 3.750 22.915 4.070 ;
            RECT 23.100 3.325 23.360 3.645 ;
            RECT 23.100 4.685 23.360 5.005 ;
            RECT 23.160 3.415 23.300 4.915 ;
        LAYER met2 ;
            RECT 3.320 3.750 3.580 4.070 ;
            RECT 3.380 3.925 3.980 4.065 ;
            RECT 3.750 3.865 4.070 4.125 ;
            RECT 3.750 4.715 4.070 4.975 ;
            RECT 3.840 4.775 3.980 5.255 ;
            RECT 3.840 4.975 4.070 5.115 ;
            RECT 3.840 5.115 23.300 5.255 ;
            RECT 4.240 3.750 4.500 4.070 ;
            RECT 4.300 3.925 5.360 4.065 ;
            RECT 4.700 3.410 4.960 3.730 ;
            RECT 4.760 2.395 4.900 3.555 ;
            RECT 4.760 2.395 21.000 2.535 ;
            RECT 5.130 3.185 5.450 3.445 ;
            RECT 5.130 3.865 5.450 4.125 ;
            RECT 5.130 4.630 5.450 4.890 ;
            RECT 5.220 2.735 5.360 3.385 ;
            RECT 5.220 2.735 20.540 2.875 ;
            RECT 5.220 4.690 6.740 4.830 ;
            RECT 5.620 3.410 5.880 3.730 ;
            RECT 5.680 3.075 5.820 3.555 ;
            RECT 5.680 3.075 13.640 3.215 ;
            RECT 6.080 3.750 6.340 4.070 ;
            RECT 6.140 3.925 6.280 4.405 ;
            RECT 6.140 4.265 21.920 4.405 ;
            RECT 6.510 3.440 6.830 3.700 ;
            RECT 6.510 4.630 6.830 4.890 ;
            RECT 6.600 3.415 6.740 3.640 ;
            RECT 6.600 3.415 11.340 3.555 ;
            RECT 7.000 3.750 7.260 4.070 ;
            RECT 7.060 3.840 10.880 3.980 ;
            RECT 10.220 4.685 10.480 5.005 ;
            RECT 10.220 5.005 10.480 5.115 ;
            RECT 10.280 4.775 10.420 5.255 ;
            RECT 10.650 3.780 10.970 4.040 ;
            RECT 10.650 4.630 10.970 4.890 ;
            RECT 10.740 4.690 22.380 4.830 ;
            RECT 11.140 3.750 11.400 4.070 ;
            RECT 11.200 3.415 11.340 3.895 ;
            RECT 11.570 3.695 11.890 3.955 ;
            RECT 11.660 3.755 12.260 3.895 ;
            RECT 12.060 3.750 12.320 4.070 ;
            RECT 12.520 3.410 12.780 3.730 ;
            RECT 12.580 3.585 13.180 3.725 ;
            RECT 12.950 3.525 13.270 3.785 ;
            RECT 13.440 3.410 13.700 3.730 ;
            RECT 13.500 3.075 13.640 3.555 ;
            RECT 13.500 3.415 19.160 3.555 ;
            RECT 13.900 3.750 14.160 4.070 ;
            RECT 13.960 3.925 14.100 4.405 ;
            RECT 14.790 3.780 15.110 4.040 ;
            RECT 14.790 4.630 15.110 4.890 ;
            RECT 14.820 3.750 15.080 4.070 ;
            RECT 15.280 3.750 15.540 4.070 ;
            RECT 15.340 3.840 18.700 3.980 ;
            RECT 18.470 3.780 18.790 4.040 ;
            RECT 18.960 3.750 19.220 4.070 ;
            RECT 19.020 3.415 19.160 3.895 ;
            RECT 19.390 3.780 19.710 4.040 ;
            RECT 19.480 3.840 19.620 4.065 ;
            RECT 19.480 3.925 21.000 4.065 ;
            RECT 19.880 3.750 20.140 4.070 ;
            RECT 20.340 3.410 20.600 3.730 ;
            RECT 20.400 2.735 20.540 3.555 ;
            RECT 20.860 2.395 21.000 4.065 ;
            RECT 21.260 3.410 21.520 3.730 ;
            RECT 21.320 3.415 23.300 3.555 ;
            RECT 21.720 3.750 21.980 4.070 ;
            RECT 21.780 3.925 21.920 4.405 ;
            RECT 22.150 3.865 22.470 4.125 ;
            RECT 22.150 4.630 22.470 4.890 ;
            RECT 22.240 3.925 22.840 4.065 ;
            RECT 22.640 3.750 22.900 4.070 ;
            RECT 23.100 3.325 23.360 3.645 ;
            RECT 23.100 4.685 23.360 5.005 ;
            RECT 23.100 5.005 23.300 5.115 ;
            RECT 23.160 4.775 23.300 5.255 ;
    END
END olrow_pfal__prmaj_1_pre
END LIBRARY

