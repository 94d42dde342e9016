VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE olrow_pfal_site
    CLASS CORE ;
    SYMMETRY X Y ;
    SIZE 0.460 BY 5.440 ;
END olrow_pfal_site
MACRO olrow_pfal__pruma_1_pre
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    SIZE 26.220 BY 5.440 ;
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
                RECT 9.805 3.825 9.975 4.335 ;
        END
    END B_H
    PIN B_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 8.885 3.825 9.515 3.995 ;
        END
    END B_L
    PIN C_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 19.465 3.825 19.635 4.335 ;
        END
    END C_H
    PIN C_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 18.545 3.825 19.175 3.995 ;
        END
    END C_L
    PIN P_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 5.205 3.825 5.835 3.995 ;
                RECT 11.185 3.825 11.815 3.995 ;
                RECT 20.845 3.825 21.475 3.995 ;
        END
    END P_H
    PIN P_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.365 3.825 3.995 3.995 ;
                RECT 13.025 3.825 13.655 3.995 ;
                RECT 22.685 3.825 23.315 3.995 ;
        END
    END P_L
    PIN Q_H
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.285 3.825 4.455 4.335 ;
                RECT 10.265 3.825 10.895 3.995 ;
                RECT 21.765 3.825 22.395 3.995 ;
        END
    END Q_H
    PIN Q_L
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.745 3.485 4.915 3.995 ;
                RECT 12.105 3.825 12.735 3.995 ;
                RECT 19.925 3.825 20.555 3.995 ;
        END
    END Q_L
    PIN R_H
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 14.865 3.825 15.495 3.995 ;
                RECT 24.525 3.825 25.155 3.995 ;
        END
    END R_H
    PIN R_L
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 15.785 3.825 15.955 4.335 ;
                RECT 25.445 3.825 25.615 4.335 ;
        END
    END R_L
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 6.900 0.240 ;
                RECT 6.900 -0.240 16.560 0.240 ;
                RECT 16.560 -0.240 26.220 0.240 ;
        END
    END VGND
    PIN VPC
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 6.900 2.960 ;
                RECT 6.900 2.480 16.560 2.960 ;
                RECT 16.560 2.480 26.220 2.960 ;
        END
    END VPC
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 5.200 6.900 5.680 ;
                RECT 6.900 5.200 16.560 5.680 ;
                RECT 16.560 5.200 26.220 5.680 ;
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
                RECT 7.045 4.505 7.675 4.675 ;
        END
    END YB_H
    PIN YB_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 7.045 1.445 7.675 1.615 ;
        END
    END YB_L
    PIN YC_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 16.705 4.505 17.335 4.675 ;
        END
    END YC_H
    PIN YC_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 16.705 1.445 17.335 1.615 ;
        END
    END YC_L
    OBS
        LAYER li1 ;
            RECT 0.000 -0.170 6.900 0.170 ;
            RECT 0.000 5.270 6.900 5.610 ;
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
            RECT 1.755 4.675 6.755 4.845 ;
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
            RECT 3.595 1.445 5.605 1.615 ;
            RECT 3.825 2.210 3.995 3.825 ;
            RECT 3.825 2.210 6.295 2.380 ;
            RECT 4.055 0.515 4.225 1.205 ;
            RECT 4.285 2.635 4.455 3.315 ;
            RECT 4.285 2.635 5.835 2.805 ;
            RECT 4.285 3.070 4.455 3.400 ;
            RECT 4.285 4.335 6.295 4.420 ;
            RECT 4.455 4.250 6.295 4.335 ;
            RECT 4.515 0.515 4.685 1.205 ;
            RECT 4.975 0.515 5.145 1.205 ;
            RECT 5.205 3.070 5.375 3.400 ;
            RECT 5.435 0.515 5.605 1.205 ;
            RECT 5.435 1.020 5.605 1.615 ;
            RECT 5.665 2.635 5.835 3.825 ;
            RECT 5.895 0.515 6.065 1.205 ;
            RECT 5.895 1.020 6.065 1.615 ;
            RECT 5.895 1.445 6.755 1.615 ;
            RECT 6.125 2.210 6.295 3.315 ;
            RECT 6.125 3.070 6.295 3.400 ;
            RECT 6.355 0.515 6.525 1.205 ;
            RECT 6.585 1.445 6.755 4.845 ;
            RECT 6.900 -0.170 16.560 0.170 ;
            RECT 6.900 5.270 16.560 5.610 ;
            RECT 7.160 2.720 7.330 4.420 ;
            RECT 7.160 2.720 8.480 2.890 ;
            RECT 7.160 4.250 7.445 4.420 ;
            RECT 7.160 4.420 7.445 4.505 ;
            RECT 7.275 0.515 7.445 1.205 ;
            RECT 7.275 4.235 7.445 4.505 ;
            RECT 7.275 4.675 7.445 4.925 ;
            RECT 7.505 1.615 7.675 1.780 ;
            RECT 7.620 3.295 7.790 3.985 ;
            RECT 7.620 3.655 8.595 3.825 ;
            RECT 7.675 1.445 8.365 1.615 ;
            RECT 7.735 0.000 7.905 0.765 ;
            RECT 7.735 0.515 7.905 1.205 ;
            RECT 7.965 2.040 8.135 2.890 ;
            RECT 7.965 4.235 8.135 4.925 ;
            RECT 8.135 2.705 8.310 2.890 ;
            RECT 8.195 0.515 8.365 1.205 ;
            RECT 8.195 0.595 9.055 0.765 ;
            RECT 8.195 1.020 8.365 1.615 ;
            RECT 8.310 2.705 8.480 3.395 ;
            RECT 8.425 3.655 8.595 4.420 ;
            RECT 8.425 4.250 8.825 4.420 ;
            RECT 8.595 4.235 8.655 4.420 ;
            RECT 8.655 4.235 8.825 4.925 ;
            RECT 8.885 0.515 9.055 1.205 ;
            RECT 8.885 1.020 9.055 3.400 ;
            RECT 9.115 3.660 9.285 3.825 ;
            RECT 9.345 0.515 9.515 1.205 ;
            RECT 9.345 1.020 9.515 2.635 ;
            RECT 9.575 3.070 9.745 3.400 ;
            RECT 9.575 3.230 9.975 3.400 ;
            RECT 9.805 0.515 9.975 1.205 ;
            RECT 9.805 0.595 10.665 0.765 ;
            RECT 9.805 3.230 9.975 3.825 ;
            RECT 10.495 0.515 10.665 1.205 ;
            RECT 10.725 3.230 10.895 3.825 ;
            RECT 10.955 0.515 11.125 1.205 ;
            RECT 10.955 1.020 11.125 2.040 ;
            RECT 10.955 1.870 15.035 2.040 ;
            RECT 11.185 3.070 11.355 3.400 ;
            RECT 11.185 3.230 11.355 3.825 ;
            RECT 11.185 3.740 11.815 3.825 ;
            RECT 11.415 0.515 11.585 1.205 ;
            RECT 11.645 3.660 11.815 3.825 ;
            RECT 11.875 1.445 14.345 1.615 ;
            RECT 12.105 3.070 12.275 3.400 ;
            RECT 12.335 0.515 12.505 1.205 ;
            RECT 12.565 3.660 12.735 3.825 ;
            RECT 12.565 3.995 12.735 4.420 ;
            RECT 12.565 4.250 14.115 4.420 ;
            RECT 13.025 3.070 13.195 3.400 ;
            RECT 13.025 3.230 13.195 3.825 ;
            RECT 13.025 3.740 13.655 3.825 ;
            RECT 13.255 0.515 13.425 1.205 ;
            RECT 13.255 1.020 13.425 1.615 ;
            RECT 13.485 3.660 13.655 3.825 ;
            RECT 13.715 0.515 13.885 1.205 ;
            RECT 13.945 3.070 14.115 3.400 ;
            RECT 13.945 3.230 14.115 4.420 ;
            RECT 14.175 0.515 14.345 1.205 ;
            RECT 14.175 1.020 14.345 1.615 ;
            RECT 14.865 0.515 15.035 1.205 ;
            RECT 14.865 1.020 15.035 2.040 ;
            RECT 15.095 3.660 15.265 3.825 ;
            RECT 15.325 0.515 15.495 1.205 ;
            RECT 15.555 3.070 15.725 3.400 ;
            RECT 15.555 3.230 15.955 3.400 ;
            RECT 15.785 0.515 15.955 1.205 ;
            RECT 15.785 3.230 15.955 3.825 ;
            RECT 16.560 -0.170 26.220 0.170 ;
            RECT 16.560 5.270 26.220 5.610 ;
            RECT 16.820 2.720 16.990 4.420 ;
            RECT 16.820 2.720 18.140 2.890 ;
            RECT 16.820 4.250 17.105 4.420 ;
            RECT 16.820 4.420 17.105 4.505 ;
            RECT 16.935 0.515 17.105 1.205 ;
            RECT 16.935 4.235 17.105 4.505 ;
            RECT 16.935 4.675 17.105 4.925 ;
            RECT 17.165 1.615 17.335 1.780 ;
            RECT 17.280 3.295 17.450 3.985 ;
            RECT 17.280 3.655 18.255 3.825 ;
            RECT 17.335 1.445 18.025 1.615 ;
            RECT 17.395 0.000 17.565 0.765 ;
            RECT 17.395 0.515 17.565 1.205 ;
            RECT 17.625 2.040 17.795 2.890 ;
            RECT 17.625 4.235 17.795 4.925 ;
            RECT 17.795 2.705 17.970 2.890 ;
            RECT 17.855 0.515 18.025 1.205 ;
            RECT 17.855 0.595 18.715 0.765 ;
            RECT 17.855 1.020 18.025 1.615 ;
            RECT 17.970 2.705 18.140 3.395 ;
            RECT 18.085 3.655 18.255 4.420 ;
            RECT 18.085 4.250 18.485 4.420 ;
            RECT 18.255 4.235 18.315 4.420 ;
            RECT 18.315 4.235 18.485 4.925 ;
            RECT 18.545 0.515 18.715 1.205 ;
            RECT 18.545 1.020 18.715 3.400 ;
            RECT 18.775 3.660 18.945 3.825 ;
            RECT 19.005 0.515 19.175 1.205 ;
            RECT 19.005 1.020 19.175 2.635 ;
            RECT 19.235 3.070 19.405 3.400 ;
            RECT 19.235 3.230 19.635 3.400 ;
            RECT 19.465 0.515 19.635 1.205 ;
            RECT 19.465 0.595 20.325 0.765 ;
            RECT 19.465 3.230 19.635 3.825 ;
            RECT 20.155 0.515 20.325 1.205 ;
            RECT 20.385 3.230 20.555 3.825 ;
            RECT 20.615 0.515 20.785 1.205 ;
            RECT 20.615 1.020 20.785 2.040 ;
            RECT 20.615 1.870 24.695 2.040 ;
            RECT 20.845 3.070 21.015 3.400 ;
            RECT 20.845 3.230 21.015 3.825 ;
            RECT 20.845 3.740 21.475 3.825 ;
            RECT 21.075 0.515 21.245 1.205 ;
            RECT 21.305 3.660 21.475 3.825 ;
            RECT 21.535 1.445 24.005 1.615 ;
            RECT 21.765 3.070 21.935 3.400 ;
            RECT 21.995 0.515 22.165 1.205 ;
            RECT 22.225 3.660 22.395 3.825 ;
            RECT 22.225 3.995 22.395 4.420 ;
            RECT 22.225 4.250 23.775 4.420 ;
            RECT 22.685 3.070 22.855 3.400 ;
            RECT 22.685 3.230 22.855 3.825 ;
            RECT 22.685 3.740 23.315 3.825 ;
            RECT 22.915 0.515 23.085 1.205 ;
            RECT 22.915 1.020 23.085 1.615 ;
            RECT 23.145 3.660 23.315 3.825 ;
            RECT 23.375 0.515 23.545 1.205 ;
            RECT 23.605 3.070 23.775 3.400 ;
            RECT 23.605 3.230 23.775 4.420 ;
            RECT 23.835 0.515 24.005 1.205 ;
            RECT 23.835 1.020 24.005 1.615 ;
            RECT 24.525 0.515 24.695 1.205 ;
            RECT 24.525 1.020 24.695 2.040 ;
            RECT 24.755 3.660 24.925 3.825 ;
            RECT 24.985 0.515 25.155 1.205 ;
            RECT 25.215 3.070 25.385 3.400 ;
            RECT 25.215 3.230 25.615 3.400 ;
            RECT 25.445 0.515 25.615 1.205 ;
            RECT 25.445 3.230 25.615 3.825 ;
        LAYER met1 ;
            RECT 0.315 0.905 0.605 1.135 ;
            RECT 0.390 0.950 4.210 1.090 ;
            RECT 1.005 2.010 1.295 2.240 ;
            RECT 1.005 4.220 1.295 4.450 ;
            RECT 1.080 0.950 1.220 2.195 ;
            RECT 1.080 2.960 1.220 4.405 ;
            RECT 1.465 3.625 1.755 3.855 ;
            RECT 1.540 3.245 1.680 3.810 ;
            RECT 1.540 3.245 2.140 3.385 ;
            RECT 1.925 3.200 2.215 3.430 ;
            RECT 2.385 2.435 2.675 2.480 ;
            RECT 2.845 0.905 3.135 1.135 ;
            RECT 3.290 3.780 3.610 4.040 ;
            RECT 3.305 3.750 3.595 4.070 ;
            RECT 3.320 3.155 3.580 3.475 ;
            RECT 3.320 4.685 3.580 5.005 ;
            RECT 3.380 3.245 3.520 4.915 ;
            RECT 3.750 3.185 4.070 3.445 ;
            RECT 3.750 4.630 4.070 4.890 ;
            RECT 3.840 3.245 3.980 4.830 ;
            RECT 3.995 0.905 4.285 1.135 ;
            RECT 4.225 3.750 4.515 4.070 ;
            RECT 4.455 0.565 4.745 0.795 ;
            RECT 4.530 0.610 6.510 0.750 ;
            RECT 4.685 3.410 4.975 3.730 ;
            RECT 4.915 0.990 5.205 1.220 ;
            RECT 4.990 1.035 5.130 2.480 ;
            RECT 5.130 4.630 5.450 4.890 ;
            RECT 5.145 3.200 5.435 3.430 ;
            RECT 5.145 3.750 5.435 4.070 ;
            RECT 5.220 3.245 6.280 3.385 ;
            RECT 5.220 3.840 5.360 4.830 ;
            RECT 6.065 4.220 6.355 4.450 ;
            RECT 6.140 3.245 6.280 4.405 ;
            RECT 6.295 0.565 6.585 0.795 ;
            RECT 7.215 0.905 7.505 1.135 ;
            RECT 7.290 0.950 11.570 1.090 ;
            RECT 7.905 2.010 8.195 2.240 ;
            RECT 7.905 4.220 8.195 4.450 ;
            RECT 7.980 0.950 8.120 2.195 ;
            RECT 7.980 2.960 8.120 4.405 ;
            RECT 8.365 3.625 8.655 3.855 ;
            RECT 8.440 3.245 8.580 3.810 ;
            RECT 8.440 3.245 9.040 3.385 ;
            RECT 8.825 1.415 9.115 1.645 ;
            RECT 8.825 3.200 9.115 3.430 ;
            RECT 8.900 1.460 12.030 1.600 ;
            RECT 9.285 2.435 9.575 2.480 ;
            RECT 9.730 4.630 10.050 4.890 ;
            RECT 9.745 0.905 10.035 1.135 ;
            RECT 9.760 3.750 10.020 4.070 ;
            RECT 9.820 3.840 9.960 4.830 ;
            RECT 10.205 3.750 10.495 4.070 ;
            RECT 10.665 3.200 10.955 3.430 ;
            RECT 10.740 3.245 12.260 3.385 ;
            RECT 11.110 3.780 11.430 4.040 ;
            RECT 11.110 4.630 11.430 4.890 ;
            RECT 11.125 3.750 11.415 4.070 ;
            RECT 11.200 3.840 11.340 4.830 ;
            RECT 11.355 0.905 11.645 1.135 ;
            RECT 11.815 1.415 12.105 1.645 ;
            RECT 12.045 3.200 12.335 3.430 ;
            RECT 12.045 3.750 12.335 4.070 ;
            RECT 12.275 0.990 12.565 1.220 ;
            RECT 12.350 1.035 12.490 2.480 ;
            RECT 12.950 3.780 13.270 4.040 ;
            RECT 12.950 4.715 13.270 4.975 ;
            RECT 12.965 3.750 13.255 4.070 ;
            RECT 13.040 3.840 13.180 4.915 ;
            RECT 13.655 0.565 13.945 0.795 ;
            RECT 13.730 0.610 15.940 0.750 ;
            RECT 14.805 3.750 15.095 4.070 ;
            RECT 15.250 4.715 15.570 4.975 ;
            RECT 15.265 0.990 15.555 1.220 ;
            RECT 15.280 3.750 15.540 4.070 ;
            RECT 15.340 1.035 15.480 2.480 ;
            RECT 15.340 3.840 15.480 4.915 ;
            RECT 15.725 0.565 16.015 0.795 ;
            RECT 15.725 3.750 16.015 4.070 ;
            RECT 16.875 0.905 17.165 1.135 ;
            RECT 16.950 0.950 21.230 1.090 ;
            RECT 17.565 2.010 17.855 2.240 ;
            RECT 17.565 4.220 17.855 4.450 ;
            RECT 17.640 0.950 17.780 2.195 ;
            RECT 17.640 2.960 17.780 4.405 ;
            RECT 18.025 3.625 18.315 3.855 ;
            RECT 18.100 3.245 18.240 3.810 ;
            RECT 18.100 3.245 18.700 3.385 ;
            RECT 18.485 1.415 18.775 1.645 ;
            RECT 18.485 3.200 18.775 3.430 ;
            RECT 18.560 1.460 21.690 1.600 ;
            RECT 18.945 2.435 19.235 2.480 ;
            RECT 19.390 4.630 19.710 4.890 ;
            RECT 19.405 0.905 19.695 1.135 ;
            RECT 19.420 3.750 19.680 4.070 ;
            RECT 19.480 3.840 19.620 4.830 ;
            RECT 19.865 3.750 20.155 4.070 ;
            RECT 20.325 3.200 20.615 3.430 ;
            RECT 20.400 3.245 21.920 3.385 ;
            RECT 20.785 3.750 21.075 4.070 ;
            RECT 21.015 0.905 21.305 1.135 ;
            RECT 21.475 1.415 21.765 1.645 ;
            RECT 21.705 3.200 21.995 3.430 ;
            RECT 21.705 3.750 21.995 4.070 ;
            RECT 21.935 0.990 22.225 1.220 ;
            RECT 22.010 1.035 22.150 2.480 ;
            RECT 22.625 3.750 22.915 4.070 ;
            RECT 23.315 0.565 23.605 0.795 ;
            RECT 23.390 0.610 25.600 0.750 ;
            RECT 24.465 3.750 24.755 4.070 ;
            RECT 24.910 4.630 25.230 4.890 ;
            RECT 24.925 0.990 25.215 1.220 ;
            RECT 24.940 3.835 25.200 4.155 ;
            RECT 25.000 1.035 25.140 2.480 ;
            RECT 25.000 3.925 25.140 4.830 ;
            RECT 25.385 0.565 25.675 0.795 ;
            RECT 25.385 3.750 25.675 4.070 ;
            RECT 25.860 3.325 26.120 3.645 ;
            RECT 25.860 4.685 26.120 5.005 ;
            RECT 25.920 3.415 26.060 4.915 ;
        LAYER met2 ;
            RECT 3.290 3.780 3.610 4.040 ;
            RECT 3.320 3.155 3.580 3.475 ;
            RECT 3.320 3.750 3.580 4.070 ;
            RECT 3.320 4.685 3.580 5.005 ;
            RECT 3.380 2.735 3.520 3.385 ;
            RECT 3.380 2.735 22.840 2.875 ;
            RECT 3.380 4.775 3.520 5.255 ;
            RECT 3.380 5.005 3.580 5.115 ;
            RECT 3.380 5.115 13.180 5.255 ;
            RECT 3.750 3.185 4.070 3.445 ;
            RECT 3.750 4.630 4.070 4.890 ;
            RECT 3.840 3.075 3.980 3.385 ;
            RECT 3.840 3.075 21.000 3.215 ;
            RECT 3.840 4.690 5.360 4.830 ;
            RECT 4.240 3.750 4.500 4.070 ;
            RECT 4.300 3.925 4.440 4.405 ;
            RECT 4.300 4.265 21.920 4.405 ;
            RECT 4.700 3.410 4.960 3.730 ;
            RECT 4.760 3.415 20.080 3.555 ;
            RECT 5.130 3.780 5.450 4.040 ;
            RECT 5.130 4.630 5.450 4.890 ;
            RECT 5.160 3.750 5.420 4.070 ;
            RECT 5.220 3.840 9.960 3.980 ;
            RECT 9.730 3.780 10.050 4.040 ;
            RECT 9.730 4.630 10.050 4.890 ;
            RECT 9.820 4.690 11.340 4.830 ;
            RECT 10.220 3.750 10.480 4.070 ;
            RECT 10.280 3.925 10.420 4.405 ;
            RECT 11.110 3.780 11.430 4.040 ;
            RECT 11.110 4.630 11.430 4.890 ;
            RECT 11.140 3.750 11.400 4.070 ;
            RECT 12.060 3.750 12.320 4.070 ;
            RECT 12.120 3.415 12.260 3.895 ;
            RECT 12.950 3.780 13.270 4.040 ;
            RECT 12.950 4.715 13.270 4.975 ;
            RECT 12.950 4.975 13.180 5.115 ;
            RECT 12.980 3.750 13.240 4.070 ;
            RECT 13.040 4.775 13.180 5.255 ;
            RECT 14.820 3.750 15.080 4.070 ;
            RECT 14.880 3.840 15.480 3.980 ;
            RECT 15.250 3.780 15.570 4.040 ;
            RECT 15.250 4.715 15.570 4.975 ;
            RECT 15.340 4.775 15.480 5.255 ;
            RECT 15.340 4.975 15.570 5.115 ;
            RECT 15.340 5.115 26.060 5.255 ;
            RECT 15.740 3.750 16.000 4.070 ;
            RECT 15.800 3.840 19.620 3.980 ;
            RECT 19.390 3.780 19.710 4.040 ;
            RECT 19.390 4.630 19.710 4.890 ;
            RECT 19.480 4.690 25.140 4.830 ;
            RECT 19.880 3.750 20.140 4.070 ;
            RECT 19.940 3.415 20.080 3.895 ;
            RECT 20.800 3.750 21.060 4.070 ;
            RECT 20.860 3.075 21.000 3.895 ;
            RECT 21.720 3.750 21.980 4.070 ;
            RECT 21.780 3.925 21.920 4.405 ;
            RECT 22.640 3.750 22.900 4.070 ;
            RECT 22.700 2.735 22.840 3.895 ;
            RECT 24.480 3.750 24.740 4.070 ;
            RECT 24.540 3.415 24.680 3.895 ;
            RECT 24.540 3.415 26.060 3.555 ;
            RECT 24.910 3.865 25.230 4.125 ;
            RECT 24.910 4.630 25.230 4.890 ;
            RECT 25.000 3.925 25.600 4.065 ;
            RECT 25.400 3.750 25.660 4.070 ;
            RECT 25.860 3.325 26.120 3.645 ;
            RECT 25.860 4.685 26.120 5.005 ;
            RECT 25.860 5.005 26.060 5.115 ;
            RECT 25.920 4.775 26.060 5.255 ;
    END
END olrow_pfal__pruma_1_pre
END LIBRARY

