VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE olrow_pfal_site
    CLASS CORE ;
    SYMMETRY X Y ;
    SIZE 0.460 BY 5.440 ;
END olrow_pfal_site
MACRO olrow_pfal__pperes_1
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    SIZE 23.000 BY 5.440 ;
    SYMMETRY X Y ;
    SITE olrow_pfal_site ;
    PIN A_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.825 3.825 3.995 4.675 ;
                RECT 12.105 3.825 12.735 3.995 ;
                RECT 17.625 3.825 18.255 3.995 ;
        END
    END A_H
    PIN A_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.905 3.825 3.535 3.995 ;
                RECT 10.265 3.825 10.895 3.995 ;
                RECT 18.545 3.825 18.715 4.675 ;
        END
    END A_L
    PIN B_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 11.185 3.825 11.355 4.675 ;
                RECT 21.765 3.485 21.935 4.335 ;
        END
    END B_H
    PIN B_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 11.645 3.485 11.815 4.335 ;
                RECT 20.385 3.825 21.015 3.995 ;
        END
    END B_L
    PIN C_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 19.005 3.485 19.175 4.335 ;
        END
    END C_H
    PIN C_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 19.465 3.825 19.635 4.675 ;
        END
    END C_L
    PIN NP_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.285 3.825 4.915 3.995 ;
        END
    END NP_H
    PIN NP_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 5.665 3.485 5.835 4.335 ;
        END
    END NP_L
    PIN NQ_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 9.345 3.825 9.515 4.675 ;
        END
    END NQ_H
    PIN NQ_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 8.425 3.825 9.055 3.995 ;
        END
    END NQ_L
    PIN NR_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 17.165 3.825 17.335 4.675 ;
        END
    END NR_H
    PIN NR_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 16.245 3.825 16.875 3.995 ;
        END
    END NR_L
    PIN P_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.065 4.505 1.695 4.675 ;
        END
    END P_H
    PIN P_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.065 1.445 1.695 1.615 ;
        END
    END P_L
    PIN Q_H
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 6.125 4.505 6.755 4.675 ;
        END
    END Q_H
    PIN Q_L
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 6.125 1.445 6.755 1.615 ;
        END
    END Q_L
    PIN R_H
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 14.405 4.505 15.035 4.675 ;
        END
    END R_H
    PIN R_L
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 14.405 1.445 15.035 1.615 ;
        END
    END R_L
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 0.920 0.240 ;
                RECT 0.920 -0.240 5.980 0.240 ;
                RECT 5.980 -0.240 14.260 0.240 ;
                RECT 14.260 -0.240 22.080 0.240 ;
                RECT 22.080 -0.240 23.000 0.240 ;
        END
    END VGND
    PIN VPC
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 0.920 2.960 ;
                RECT 0.920 2.480 5.980 2.960 ;
                RECT 5.980 2.480 14.260 2.960 ;
                RECT 14.260 2.480 22.080 2.960 ;
                RECT 22.080 2.480 23.000 2.960 ;
        END
    END VPC
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 5.200 0.920 5.680 ;
                RECT 0.920 5.200 5.980 5.680 ;
                RECT 5.980 5.200 14.260 5.680 ;
                RECT 14.260 5.200 22.080 5.680 ;
                RECT 22.080 5.200 23.000 5.680 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.000 -0.170 0.920 0.170 ;
            RECT 0.000 5.270 0.920 5.610 ;
            RECT 0.375 0.000 0.545 0.990 ;
            RECT 0.375 4.450 0.545 5.440 ;
            RECT 0.920 -0.170 5.980 0.170 ;
            RECT 0.920 5.270 5.980 5.610 ;
            RECT 1.180 2.720 1.350 4.420 ;
            RECT 1.180 2.720 2.500 2.890 ;
            RECT 1.180 4.250 1.465 4.420 ;
            RECT 1.180 4.420 1.465 4.505 ;
            RECT 1.295 0.515 1.465 1.205 ;
            RECT 1.295 4.235 1.465 4.505 ;
            RECT 1.295 4.675 1.465 4.925 ;
            RECT 1.525 1.615 1.695 1.780 ;
            RECT 1.640 3.295 1.810 3.985 ;
            RECT 1.640 3.655 2.615 3.825 ;
            RECT 1.695 1.445 2.385 1.615 ;
            RECT 1.755 0.000 1.925 0.765 ;
            RECT 1.755 0.515 1.925 1.205 ;
            RECT 1.985 2.040 2.155 2.890 ;
            RECT 1.985 4.235 2.155 4.925 ;
            RECT 2.155 2.705 2.330 2.890 ;
            RECT 2.215 0.515 2.385 1.205 ;
            RECT 2.215 0.595 3.075 0.765 ;
            RECT 2.215 1.020 2.385 1.615 ;
            RECT 2.330 2.705 2.500 3.395 ;
            RECT 2.445 3.655 2.615 4.420 ;
            RECT 2.445 4.250 2.845 4.420 ;
            RECT 2.615 4.235 2.675 4.420 ;
            RECT 2.675 4.235 2.845 4.925 ;
            RECT 2.905 0.515 3.075 1.205 ;
            RECT 2.905 1.020 3.075 3.400 ;
            RECT 3.135 3.660 3.305 3.825 ;
            RECT 3.365 0.515 3.535 1.205 ;
            RECT 3.365 1.020 3.535 2.635 ;
            RECT 3.595 3.070 3.765 3.400 ;
            RECT 3.595 3.230 3.995 3.400 ;
            RECT 3.825 0.515 3.995 1.205 ;
            RECT 3.825 0.595 4.685 0.765 ;
            RECT 3.825 3.230 3.995 3.825 ;
            RECT 4.515 0.515 4.685 1.205 ;
            RECT 4.515 1.445 5.605 1.615 ;
            RECT 4.745 3.660 4.915 3.825 ;
            RECT 4.975 0.515 5.145 1.205 ;
            RECT 5.205 3.070 5.375 3.400 ;
            RECT 5.205 3.230 5.375 3.655 ;
            RECT 5.205 3.485 5.665 3.655 ;
            RECT 5.435 0.515 5.605 1.205 ;
            RECT 5.435 1.020 5.605 1.615 ;
            RECT 5.980 -0.170 14.260 0.170 ;
            RECT 5.980 5.270 14.260 5.610 ;
            RECT 6.240 2.720 6.410 4.420 ;
            RECT 6.240 2.720 7.560 2.890 ;
            RECT 6.240 4.250 6.525 4.420 ;
            RECT 6.240 4.420 6.525 4.505 ;
            RECT 6.355 0.515 6.525 1.205 ;
            RECT 6.355 4.235 6.525 4.505 ;
            RECT 6.355 4.675 6.525 4.925 ;
            RECT 6.585 1.615 6.755 1.780 ;
            RECT 6.700 3.295 6.870 3.985 ;
            RECT 6.700 3.655 8.020 3.825 ;
            RECT 6.755 1.445 7.445 1.615 ;
            RECT 6.815 0.000 6.985 0.765 ;
            RECT 6.815 0.515 6.985 1.205 ;
            RECT 7.045 2.040 7.215 2.890 ;
            RECT 7.045 4.235 7.215 4.925 ;
            RECT 7.215 2.705 7.390 2.890 ;
            RECT 7.275 0.515 7.445 1.205 ;
            RECT 7.275 0.595 8.595 0.765 ;
            RECT 7.275 1.020 7.445 1.615 ;
            RECT 7.390 2.705 7.560 3.395 ;
            RECT 7.735 3.655 7.905 4.420 ;
            RECT 7.735 4.235 7.905 4.925 ;
            RECT 7.850 0.595 8.020 3.825 ;
            RECT 8.425 0.515 8.595 1.205 ;
            RECT 8.425 1.020 8.595 1.615 ;
            RECT 8.655 3.660 8.825 3.825 ;
            RECT 8.885 0.515 9.055 1.205 ;
            RECT 8.885 1.020 9.055 2.635 ;
            RECT 9.115 3.070 9.285 3.400 ;
            RECT 9.115 3.230 9.515 3.400 ;
            RECT 9.345 0.515 9.515 1.205 ;
            RECT 9.345 3.230 9.515 3.825 ;
            RECT 10.495 0.515 10.665 1.205 ;
            RECT 10.495 1.020 10.665 1.615 ;
            RECT 10.495 1.445 12.505 1.615 ;
            RECT 10.725 2.210 10.895 3.825 ;
            RECT 10.725 2.210 13.195 2.380 ;
            RECT 10.955 0.515 11.125 1.205 ;
            RECT 11.185 2.635 11.355 3.315 ;
            RECT 11.185 2.635 12.735 2.805 ;
            RECT 11.185 3.070 11.355 3.400 ;
            RECT 11.185 4.675 13.195 4.760 ;
            RECT 11.355 4.590 13.195 4.675 ;
            RECT 11.415 0.515 11.585 1.205 ;
            RECT 11.875 0.515 12.045 1.205 ;
            RECT 12.105 3.070 12.275 3.400 ;
            RECT 12.335 0.515 12.505 1.205 ;
            RECT 12.335 1.020 12.505 1.615 ;
            RECT 12.565 2.635 12.735 3.825 ;
            RECT 12.795 0.515 12.965 1.205 ;
            RECT 12.795 1.020 12.965 1.615 ;
            RECT 13.025 2.210 13.195 3.315 ;
            RECT 13.025 3.070 13.195 3.400 ;
            RECT 13.255 0.515 13.425 1.205 ;
            RECT 14.260 -0.170 22.080 0.170 ;
            RECT 14.260 5.270 22.080 5.610 ;
            RECT 14.520 2.720 14.690 4.420 ;
            RECT 14.520 2.720 15.840 2.890 ;
            RECT 14.520 4.250 14.805 4.420 ;
            RECT 14.520 4.420 14.805 4.505 ;
            RECT 14.635 0.515 14.805 1.205 ;
            RECT 14.635 4.235 14.805 4.505 ;
            RECT 14.635 4.675 14.805 4.925 ;
            RECT 14.865 1.615 15.035 1.780 ;
            RECT 14.980 3.295 15.150 3.985 ;
            RECT 14.980 3.740 15.955 3.910 ;
            RECT 15.035 1.445 15.725 1.615 ;
            RECT 15.095 0.000 15.265 0.765 ;
            RECT 15.095 0.515 15.265 1.205 ;
            RECT 15.325 2.040 15.495 2.890 ;
            RECT 15.325 4.235 15.495 4.925 ;
            RECT 15.495 2.705 15.670 2.890 ;
            RECT 15.555 0.515 15.725 1.205 ;
            RECT 15.555 0.595 16.415 0.765 ;
            RECT 15.555 1.020 15.725 1.615 ;
            RECT 15.670 2.705 15.840 3.395 ;
            RECT 15.785 3.740 15.955 4.420 ;
            RECT 15.785 4.250 16.185 4.420 ;
            RECT 15.955 4.235 16.015 4.420 ;
            RECT 16.015 4.235 16.185 4.925 ;
            RECT 16.130 0.595 16.300 3.485 ;
            RECT 16.245 0.515 16.415 1.205 ;
            RECT 16.475 3.660 16.645 3.825 ;
            RECT 16.705 0.515 16.875 1.205 ;
            RECT 16.705 1.020 16.875 2.635 ;
            RECT 16.935 3.070 17.105 3.400 ;
            RECT 16.935 3.230 17.335 3.400 ;
            RECT 17.165 0.515 17.335 1.205 ;
            RECT 17.165 3.230 17.335 3.825 ;
            RECT 17.855 0.515 18.025 1.205 ;
            RECT 17.855 1.020 18.025 2.380 ;
            RECT 17.855 2.210 21.245 2.380 ;
            RECT 18.085 3.660 18.255 3.825 ;
            RECT 18.315 0.515 18.485 1.205 ;
            RECT 18.315 1.020 18.485 1.955 ;
            RECT 18.545 3.070 18.715 3.400 ;
            RECT 18.545 3.230 18.715 3.825 ;
            RECT 18.775 0.515 18.945 1.205 ;
            RECT 18.775 1.020 18.945 1.955 ;
            RECT 19.005 2.635 19.175 3.485 ;
            RECT 19.005 2.635 21.015 2.805 ;
            RECT 19.235 0.515 19.405 1.205 ;
            RECT 19.465 3.070 19.635 3.400 ;
            RECT 19.465 3.145 20.555 3.315 ;
            RECT 19.465 3.230 19.635 3.825 ;
            RECT 19.695 0.515 19.865 1.205 ;
            RECT 19.695 1.020 19.865 1.615 ;
            RECT 19.695 1.445 21.705 1.615 ;
            RECT 19.925 3.660 20.095 3.990 ;
            RECT 20.155 0.515 20.325 1.205 ;
            RECT 20.385 3.070 20.555 3.400 ;
            RECT 20.615 0.515 20.785 1.205 ;
            RECT 20.845 2.635 21.015 3.400 ;
            RECT 20.845 3.660 21.015 3.825 ;
            RECT 21.075 0.515 21.245 1.205 ;
            RECT 21.075 1.870 21.245 2.380 ;
            RECT 21.305 3.070 21.475 3.400 ;
            RECT 21.305 3.230 21.475 3.655 ;
            RECT 21.305 3.485 21.765 3.655 ;
            RECT 21.535 0.515 21.705 1.205 ;
            RECT 21.535 1.020 21.705 1.615 ;
            RECT 22.080 -0.170 23.000 0.170 ;
            RECT 22.080 5.270 23.000 5.610 ;
            RECT 22.455 0.000 22.625 0.990 ;
            RECT 22.455 4.450 22.625 5.440 ;
        LAYER met1 ;
            RECT 1.235 0.905 1.525 1.135 ;
            RECT 1.310 0.950 3.980 1.090 ;
            RECT 1.925 2.010 2.215 2.240 ;
            RECT 1.925 4.220 2.215 4.450 ;
            RECT 2.000 0.950 2.140 2.195 ;
            RECT 2.000 2.960 2.140 4.405 ;
            RECT 2.385 3.625 2.675 3.855 ;
            RECT 2.460 3.245 2.600 3.810 ;
            RECT 2.460 3.245 3.060 3.385 ;
            RECT 2.845 1.415 3.135 1.645 ;
            RECT 2.845 3.200 3.135 3.430 ;
            RECT 2.845 3.750 3.135 4.070 ;
            RECT 2.920 1.460 4.670 1.600 ;
            RECT 3.305 2.435 3.595 2.480 ;
            RECT 3.765 0.905 4.055 1.135 ;
            RECT 3.765 3.750 4.055 4.070 ;
            RECT 4.455 1.415 4.745 1.645 ;
            RECT 4.915 0.990 5.205 1.220 ;
            RECT 4.990 1.035 5.130 2.480 ;
            RECT 6.295 0.905 6.585 1.135 ;
            RECT 6.370 0.950 11.110 1.090 ;
            RECT 6.985 2.010 7.275 2.240 ;
            RECT 6.985 4.220 7.275 4.450 ;
            RECT 7.060 0.950 7.200 2.195 ;
            RECT 7.060 2.960 7.200 4.405 ;
            RECT 8.365 1.415 8.655 1.645 ;
            RECT 8.440 1.460 12.950 1.600 ;
            RECT 8.825 2.435 9.115 2.480 ;
            RECT 9.285 0.905 9.575 1.135 ;
            RECT 9.760 4.600 10.020 4.920 ;
            RECT 9.820 3.415 9.960 4.830 ;
            RECT 9.820 3.415 11.340 3.555 ;
            RECT 10.205 3.750 10.495 4.070 ;
            RECT 10.895 0.905 11.185 1.135 ;
            RECT 11.125 3.750 11.415 4.070 ;
            RECT 11.200 3.415 11.340 3.980 ;
            RECT 11.355 0.565 11.645 0.795 ;
            RECT 11.430 0.610 13.410 0.750 ;
            RECT 11.585 3.410 11.875 3.730 ;
            RECT 11.815 0.990 12.105 1.220 ;
            RECT 11.890 1.035 13.410 1.175 ;
            RECT 12.045 3.200 12.335 3.430 ;
            RECT 12.045 3.750 12.335 4.070 ;
            RECT 12.120 3.245 13.180 3.385 ;
            RECT 12.735 1.415 13.025 1.645 ;
            RECT 12.965 4.560 13.255 4.790 ;
            RECT 13.040 3.245 13.180 4.745 ;
            RECT 13.195 0.565 13.485 0.795 ;
            RECT 13.270 1.035 13.410 2.480 ;
            RECT 14.535 2.960 14.675 4.235 ;
            RECT 14.535 4.095 15.480 4.235 ;
            RECT 14.575 0.905 14.865 1.135 ;
            RECT 14.650 0.950 19.390 1.090 ;
            RECT 14.920 3.285 15.210 3.515 ;
            RECT 14.995 3.330 16.285 3.470 ;
            RECT 15.265 2.010 15.555 2.240 ;
            RECT 15.265 4.220 15.555 4.450 ;
            RECT 15.340 0.950 15.480 2.195 ;
            RECT 15.340 4.095 15.480 4.405 ;
            RECT 16.070 1.330 16.360 1.560 ;
            RECT 16.070 3.285 16.360 3.515 ;
            RECT 16.145 1.375 20.310 1.515 ;
            RECT 16.645 2.435 16.935 2.480 ;
            RECT 17.105 0.905 17.395 1.135 ;
            RECT 17.565 3.750 17.855 4.070 ;
            RECT 18.255 1.755 18.545 1.985 ;
            RECT 18.330 1.800 18.470 2.480 ;
            RECT 18.485 3.750 18.775 4.070 ;
            RECT 18.715 1.755 19.005 1.985 ;
            RECT 18.790 1.800 20.770 1.940 ;
            RECT 19.175 0.905 19.465 1.135 ;
            RECT 19.865 3.710 20.155 3.940 ;
            RECT 19.940 3.245 20.080 3.895 ;
            RECT 19.940 3.245 21.000 3.385 ;
            RECT 20.095 0.990 20.385 1.220 ;
            RECT 20.095 1.220 20.310 1.375 ;
            RECT 20.170 1.035 20.310 1.515 ;
            RECT 20.325 3.750 20.615 4.070 ;
            RECT 20.555 0.990 20.845 1.220 ;
            RECT 20.630 1.035 20.770 1.940 ;
            RECT 20.785 3.200 21.075 3.430 ;
            RECT 21.015 0.990 21.305 1.220 ;
            RECT 21.015 1.840 21.305 2.070 ;
            RECT 21.090 1.035 21.230 2.025 ;
            RECT 21.230 4.630 21.550 4.890 ;
            RECT 21.260 3.495 21.520 3.815 ;
            RECT 21.320 3.585 21.460 4.830 ;
            RECT 21.705 3.410 21.995 3.730 ;
        LAYER met2 ;
            RECT 2.860 3.750 3.120 4.070 ;
            RECT 2.920 3.415 3.060 3.895 ;
            RECT 2.920 3.415 10.420 3.555 ;
            RECT 3.780 3.750 4.040 4.070 ;
            RECT 3.840 3.925 3.980 4.405 ;
            RECT 3.840 4.265 12.260 4.405 ;
            RECT 9.730 4.630 10.050 4.890 ;
            RECT 9.820 4.690 21.460 4.830 ;
            RECT 10.220 3.750 10.480 4.070 ;
            RECT 10.280 3.075 10.420 3.895 ;
            RECT 10.280 3.075 18.700 3.215 ;
            RECT 11.110 3.780 11.430 4.040 ;
            RECT 11.140 3.750 11.400 4.070 ;
            RECT 11.600 3.410 11.860 3.730 ;
            RECT 11.660 3.415 18.240 3.555 ;
            RECT 12.060 3.750 12.320 4.070 ;
            RECT 12.120 3.755 17.780 3.895 ;
            RECT 12.120 3.925 12.260 4.405 ;
            RECT 17.580 3.750 17.840 4.070 ;
            RECT 18.100 3.415 18.240 4.405 ;
            RECT 18.100 4.265 20.540 4.405 ;
            RECT 18.500 3.750 18.760 4.070 ;
            RECT 18.560 3.075 18.700 3.895 ;
            RECT 20.340 3.750 20.600 4.070 ;
            RECT 20.400 3.925 20.540 4.405 ;
            RECT 21.230 3.525 21.550 3.785 ;
            RECT 21.230 4.630 21.550 4.890 ;
            RECT 21.320 3.585 21.920 3.725 ;
            RECT 21.720 3.410 21.980 3.730 ;
    END
END olrow_pfal__pperes_1
END LIBRARY

