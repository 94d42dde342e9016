VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE olrow_pfal_site
    CLASS CORE ;
    SYMMETRY X Y ;
    SIZE 0.460 BY 5.440 ;
END olrow_pfal_site
MACRO olrow_pfal__prmaj_1
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    SIZE 29.440 BY 5.440 ;
    SYMMETRY X Y ;
    SITE olrow_pfal_site ;
    PIN A_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 7.045 3.825 7.675 3.995 ;
                RECT 13.485 3.825 14.115 3.995 ;
                RECT 23.145 3.825 23.775 3.995 ;
        END
    END A_H
    PIN A_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 5.205 3.825 5.835 3.995 ;
                RECT 15.325 3.825 15.955 3.995 ;
                RECT 24.985 3.825 25.615 3.995 ;
        END
    END A_L
    PIN B_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 6.125 3.825 6.295 4.675 ;
                RECT 14.405 3.825 15.035 3.995 ;
                RECT 22.225 3.825 22.855 3.995 ;
        END
    END B_H
    PIN B_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 6.585 3.485 6.755 4.335 ;
                RECT 12.565 3.825 13.195 3.995 ;
                RECT 24.065 3.825 24.695 3.995 ;
        END
    END B_L
    PIN C_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 17.165 3.825 17.795 3.995 ;
                RECT 26.825 3.825 27.455 3.995 ;
        END
    END C_H
    PIN C_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 18.085 3.825 18.255 4.675 ;
                RECT 27.745 3.825 27.915 4.675 ;
        END
    END C_L
    PIN NP_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.285 3.825 4.455 4.675 ;
        END
    END NP_H
    PIN NP_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.365 3.825 3.995 3.995 ;
        END
    END NP_L
    PIN NQ_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 12.105 3.825 12.275 4.675 ;
        END
    END NQ_H
    PIN NQ_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 11.185 3.825 11.815 3.995 ;
        END
    END NQ_L
    PIN NR_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 21.765 3.825 21.935 4.675 ;
        END
    END NR_H
    PIN NR_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 20.845 3.825 21.475 3.995 ;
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
                RECT 9.345 4.505 9.975 4.675 ;
        END
    END Q_H
    PIN Q_L
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 9.345 1.445 9.975 1.615 ;
        END
    END Q_L
    PIN R_H
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 19.005 4.505 19.635 4.675 ;
        END
    END R_H
    PIN R_L
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 19.005 1.445 19.635 1.615 ;
        END
    END R_L
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 0.920 0.240 ;
                RECT 0.920 -0.240 9.200 0.240 ;
                RECT 9.200 -0.240 18.860 0.240 ;
                RECT 18.860 -0.240 28.520 0.240 ;
                RECT 28.520 -0.240 29.440 0.240 ;
        END
    END VGND
    PIN VPC
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 0.920 2.960 ;
                RECT 0.920 2.480 9.200 2.960 ;
                RECT 9.200 2.480 18.860 2.960 ;
                RECT 18.860 2.480 28.520 2.960 ;
                RECT 28.520 2.480 29.440 2.960 ;
        END
    END VPC
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 5.200 0.920 5.680 ;
                RECT 0.920 5.200 9.200 5.680 ;
                RECT 9.200 5.200 18.860 5.680 ;
                RECT 18.860 5.200 28.520 5.680 ;
                RECT 28.520 5.200 29.440 5.680 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.000 -0.170 0.920 0.170 ;
            RECT 0.000 5.270 0.920 5.610 ;
            RECT 0.375 0.000 0.545 0.990 ;
            RECT 0.375 4.450 0.545 5.440 ;
            RECT 0.920 -0.170 9.200 0.170 ;
            RECT 0.920 5.270 9.200 5.610 ;
            RECT 1.180 2.720 1.350 4.420 ;
            RECT 1.180 2.720 2.500 2.890 ;
            RECT 1.180 4.250 1.465 4.420 ;
            RECT 1.180 4.420 1.465 4.505 ;
            RECT 1.295 0.515 1.465 1.205 ;
            RECT 1.295 4.235 1.465 4.505 ;
            RECT 1.295 4.675 1.465 4.925 ;
            RECT 1.525 1.615 1.695 1.780 ;
            RECT 1.640 3.295 1.810 3.985 ;
            RECT 1.640 3.655 2.960 3.825 ;
            RECT 1.695 1.445 2.385 1.615 ;
            RECT 1.755 0.000 1.925 0.765 ;
            RECT 1.755 0.515 1.925 1.205 ;
            RECT 1.985 2.040 2.155 2.890 ;
            RECT 1.985 4.235 2.155 4.925 ;
            RECT 2.155 2.705 2.330 2.890 ;
            RECT 2.215 0.515 2.385 1.205 ;
            RECT 2.215 0.595 3.535 0.765 ;
            RECT 2.215 1.020 2.385 1.615 ;
            RECT 2.330 2.705 2.500 3.395 ;
            RECT 2.675 3.655 2.845 4.420 ;
            RECT 2.675 4.235 2.845 4.925 ;
            RECT 2.790 0.595 2.960 3.825 ;
            RECT 3.365 0.515 3.535 1.205 ;
            RECT 3.365 1.020 3.535 1.615 ;
            RECT 3.595 3.660 3.765 3.825 ;
            RECT 3.825 0.515 3.995 1.205 ;
            RECT 3.825 1.020 3.995 2.635 ;
            RECT 4.055 3.070 4.225 3.400 ;
            RECT 4.055 3.230 4.455 3.400 ;
            RECT 4.285 0.515 4.455 1.205 ;
            RECT 4.285 3.230 4.455 3.825 ;
            RECT 5.435 0.515 5.605 1.205 ;
            RECT 5.435 1.020 5.605 1.615 ;
            RECT 5.435 1.445 7.445 1.615 ;
            RECT 5.665 2.210 5.835 3.825 ;
            RECT 5.665 2.210 8.135 2.380 ;
            RECT 5.895 0.515 6.065 1.205 ;
            RECT 6.125 2.635 6.295 3.315 ;
            RECT 6.125 2.635 7.675 2.805 ;
            RECT 6.125 3.070 6.295 3.400 ;
            RECT 6.125 4.675 8.135 4.760 ;
            RECT 6.295 4.590 8.135 4.675 ;
            RECT 6.355 0.515 6.525 1.205 ;
            RECT 6.815 0.515 6.985 1.205 ;
            RECT 7.045 3.070 7.215 3.400 ;
            RECT 7.275 0.515 7.445 1.205 ;
            RECT 7.275 1.020 7.445 1.615 ;
            RECT 7.505 2.635 7.675 3.825 ;
            RECT 7.735 0.515 7.905 1.205 ;
            RECT 7.735 1.020 7.905 1.615 ;
            RECT 7.965 2.210 8.135 3.315 ;
            RECT 7.965 3.070 8.135 3.400 ;
            RECT 8.195 0.515 8.365 1.205 ;
            RECT 9.200 -0.170 18.860 0.170 ;
            RECT 9.200 5.270 18.860 5.610 ;
            RECT 9.460 2.720 9.630 4.420 ;
            RECT 9.460 2.720 10.780 2.890 ;
            RECT 9.460 4.250 9.745 4.420 ;
            RECT 9.460 4.420 9.745 4.505 ;
            RECT 9.575 0.515 9.745 1.205 ;
            RECT 9.575 4.235 9.745 4.505 ;
            RECT 9.575 4.675 9.745 4.925 ;
            RECT 9.805 1.615 9.975 1.780 ;
            RECT 9.920 3.295 10.090 3.985 ;
            RECT 9.920 3.655 10.895 3.825 ;
            RECT 9.975 1.445 10.665 1.615 ;
            RECT 10.035 0.000 10.205 0.765 ;
            RECT 10.035 0.515 10.205 1.205 ;
            RECT 10.265 2.040 10.435 2.890 ;
            RECT 10.265 4.235 10.435 4.925 ;
            RECT 10.435 2.705 10.610 2.890 ;
            RECT 10.495 0.515 10.665 1.205 ;
            RECT 10.495 0.595 11.355 0.765 ;
            RECT 10.495 1.020 10.665 1.615 ;
            RECT 10.610 2.705 10.780 3.395 ;
            RECT 10.725 3.655 10.895 4.420 ;
            RECT 10.725 4.250 11.125 4.420 ;
            RECT 10.895 4.235 10.955 4.420 ;
            RECT 10.955 4.235 11.125 4.925 ;
            RECT 11.185 0.515 11.355 1.205 ;
            RECT 11.185 1.020 11.355 3.400 ;
            RECT 11.415 3.660 11.585 3.825 ;
            RECT 11.645 0.515 11.815 1.205 ;
            RECT 11.645 1.020 11.815 2.635 ;
            RECT 11.875 3.070 12.045 3.400 ;
            RECT 11.875 3.230 12.275 3.400 ;
            RECT 12.105 0.515 12.275 1.205 ;
            RECT 12.105 0.595 12.965 0.765 ;
            RECT 12.105 3.230 12.275 3.825 ;
            RECT 12.795 0.515 12.965 1.205 ;
            RECT 13.025 3.230 13.195 3.825 ;
            RECT 13.255 0.515 13.425 1.205 ;
            RECT 13.255 1.020 13.425 2.040 ;
            RECT 13.255 1.870 17.335 2.040 ;
            RECT 13.485 3.070 13.655 3.400 ;
            RECT 13.485 3.230 13.655 3.825 ;
            RECT 13.485 3.740 14.115 3.825 ;
            RECT 13.715 0.515 13.885 1.205 ;
            RECT 13.945 3.660 14.115 3.825 ;
            RECT 14.175 1.445 16.645 1.615 ;
            RECT 14.405 3.070 14.575 3.400 ;
            RECT 14.635 0.515 14.805 1.205 ;
            RECT 14.865 3.660 15.035 3.825 ;
            RECT 14.865 3.995 15.035 4.420 ;
            RECT 14.865 4.250 16.415 4.420 ;
            RECT 15.325 3.070 15.495 3.400 ;
            RECT 15.325 3.230 15.495 3.825 ;
            RECT 15.325 3.740 15.955 3.825 ;
            RECT 15.555 0.515 15.725 1.205 ;
            RECT 15.555 1.020 15.725 1.615 ;
            RECT 15.785 3.660 15.955 3.825 ;
            RECT 16.015 0.515 16.185 1.205 ;
            RECT 16.245 3.070 16.415 3.400 ;
            RECT 16.245 3.230 16.415 4.420 ;
            RECT 16.475 0.515 16.645 1.205 ;
            RECT 16.475 1.020 16.645 1.615 ;
            RECT 17.165 0.515 17.335 1.205 ;
            RECT 17.165 1.020 17.335 2.040 ;
            RECT 17.395 3.660 17.565 3.825 ;
            RECT 17.625 0.515 17.795 1.205 ;
            RECT 17.855 3.070 18.025 3.400 ;
            RECT 17.855 3.230 18.255 3.400 ;
            RECT 18.085 0.515 18.255 1.205 ;
            RECT 18.085 3.230 18.255 3.825 ;
            RECT 18.860 -0.170 28.520 0.170 ;
            RECT 18.860 5.270 28.520 5.610 ;
            RECT 19.120 2.720 19.290 4.420 ;
            RECT 19.120 2.720 20.440 2.890 ;
            RECT 19.120 4.250 19.405 4.420 ;
            RECT 19.120 4.420 19.405 4.505 ;
            RECT 19.235 0.515 19.405 1.205 ;
            RECT 19.235 4.235 19.405 4.505 ;
            RECT 19.235 4.675 19.405 4.925 ;
            RECT 19.465 1.615 19.635 1.780 ;
            RECT 19.580 3.295 19.750 3.985 ;
            RECT 19.580 3.655 20.555 3.825 ;
            RECT 19.635 1.445 20.325 1.615 ;
            RECT 19.695 0.000 19.865 0.765 ;
            RECT 19.695 0.515 19.865 1.205 ;
            RECT 19.925 2.040 20.095 2.890 ;
            RECT 19.925 4.235 20.095 4.925 ;
            RECT 20.095 2.705 20.270 2.890 ;
            RECT 20.155 0.515 20.325 1.205 ;
            RECT 20.155 0.595 21.015 0.765 ;
            RECT 20.155 1.020 20.325 1.615 ;
            RECT 20.270 2.705 20.440 3.395 ;
            RECT 20.385 3.655 20.555 4.420 ;
            RECT 20.385 4.250 20.785 4.420 ;
            RECT 20.555 4.235 20.615 4.420 ;
            RECT 20.615 4.235 20.785 4.925 ;
            RECT 20.845 0.515 21.015 1.205 ;
            RECT 20.845 1.020 21.015 3.400 ;
            RECT 21.075 3.660 21.245 3.825 ;
            RECT 21.305 0.515 21.475 1.205 ;
            RECT 21.305 1.020 21.475 2.635 ;
            RECT 21.535 3.070 21.705 3.400 ;
            RECT 21.535 3.230 21.935 3.400 ;
            RECT 21.765 0.515 21.935 1.205 ;
            RECT 21.765 0.595 22.625 0.765 ;
            RECT 21.765 3.230 21.935 3.825 ;
            RECT 22.455 0.515 22.625 1.205 ;
            RECT 22.685 3.230 22.855 3.825 ;
            RECT 22.915 0.515 23.085 1.205 ;
            RECT 22.915 1.020 23.085 2.040 ;
            RECT 22.915 1.870 26.995 2.040 ;
            RECT 23.145 3.070 23.315 3.400 ;
            RECT 23.145 3.230 23.315 3.825 ;
            RECT 23.145 3.740 23.775 3.825 ;
            RECT 23.375 0.515 23.545 1.205 ;
            RECT 23.605 3.660 23.775 3.825 ;
            RECT 23.835 1.445 26.305 1.615 ;
            RECT 24.065 3.070 24.235 3.400 ;
            RECT 24.295 0.515 24.465 1.205 ;
            RECT 24.525 3.660 24.695 3.825 ;
            RECT 24.525 3.995 24.695 4.420 ;
            RECT 24.525 4.250 26.075 4.420 ;
            RECT 24.985 3.070 25.155 3.400 ;
            RECT 24.985 3.230 25.155 3.825 ;
            RECT 24.985 3.740 25.615 3.825 ;
            RECT 25.215 0.515 25.385 1.205 ;
            RECT 25.215 1.020 25.385 1.615 ;
            RECT 25.445 3.660 25.615 3.825 ;
            RECT 25.675 0.515 25.845 1.205 ;
            RECT 25.905 3.070 26.075 3.400 ;
            RECT 25.905 3.230 26.075 4.420 ;
            RECT 26.135 0.515 26.305 1.205 ;
            RECT 26.135 1.020 26.305 1.615 ;
            RECT 26.825 0.515 26.995 1.205 ;
            RECT 26.825 1.020 26.995 2.040 ;
            RECT 27.055 3.660 27.225 3.825 ;
            RECT 27.285 0.515 27.455 1.205 ;
            RECT 27.515 3.070 27.685 3.400 ;
            RECT 27.515 3.230 27.915 3.400 ;
            RECT 27.745 0.515 27.915 1.205 ;
            RECT 27.745 3.230 27.915 3.825 ;
            RECT 28.520 -0.170 29.440 0.170 ;
            RECT 28.520 5.270 29.440 5.610 ;
            RECT 28.895 0.000 29.065 0.990 ;
            RECT 28.895 4.450 29.065 5.440 ;
        LAYER met1 ;
            RECT 1.235 0.905 1.525 1.135 ;
            RECT 1.310 0.950 6.050 1.090 ;
            RECT 1.925 2.010 2.215 2.240 ;
            RECT 1.925 4.220 2.215 4.450 ;
            RECT 2.000 0.950 2.140 2.195 ;
            RECT 2.000 2.960 2.140 4.405 ;
            RECT 3.305 1.415 3.595 1.645 ;
            RECT 3.380 1.460 7.890 1.600 ;
            RECT 3.765 2.435 4.055 2.480 ;
            RECT 4.225 0.905 4.515 1.135 ;
            RECT 4.670 3.185 4.990 3.445 ;
            RECT 4.700 4.600 4.960 4.920 ;
            RECT 4.760 3.245 4.900 4.830 ;
            RECT 5.145 3.750 5.435 4.070 ;
            RECT 5.835 0.905 6.125 1.135 ;
            RECT 6.065 3.750 6.355 4.070 ;
            RECT 6.295 0.565 6.585 0.795 ;
            RECT 6.370 0.610 8.350 0.750 ;
            RECT 6.525 3.410 6.815 3.730 ;
            RECT 6.755 0.990 7.045 1.220 ;
            RECT 6.830 1.035 8.350 1.175 ;
            RECT 6.970 4.630 7.290 4.890 ;
            RECT 6.985 3.200 7.275 3.430 ;
            RECT 6.985 3.750 7.275 4.070 ;
            RECT 7.060 3.245 8.120 3.385 ;
            RECT 7.060 3.840 7.200 4.830 ;
            RECT 7.675 1.415 7.965 1.645 ;
            RECT 7.905 4.560 8.195 4.790 ;
            RECT 7.980 3.245 8.120 4.745 ;
            RECT 8.135 0.565 8.425 0.795 ;
            RECT 8.210 1.035 8.350 2.480 ;
            RECT 9.515 0.905 9.805 1.135 ;
            RECT 9.590 0.950 13.870 1.090 ;
            RECT 10.205 2.010 10.495 2.240 ;
            RECT 10.205 4.220 10.495 4.450 ;
            RECT 10.280 0.950 10.420 2.195 ;
            RECT 10.280 2.960 10.420 4.405 ;
            RECT 10.665 3.625 10.955 3.855 ;
            RECT 10.740 3.245 10.880 3.810 ;
            RECT 10.740 3.245 11.340 3.385 ;
            RECT 11.125 1.415 11.415 1.645 ;
            RECT 11.125 3.200 11.415 3.430 ;
            RECT 11.200 1.460 14.330 1.600 ;
            RECT 11.585 2.435 11.875 2.480 ;
            RECT 12.045 0.905 12.335 1.135 ;
            RECT 12.505 3.750 12.795 4.070 ;
            RECT 12.520 4.600 12.780 4.920 ;
            RECT 12.580 3.840 12.720 4.830 ;
            RECT 12.965 3.200 13.255 3.430 ;
            RECT 13.040 3.245 14.560 3.385 ;
            RECT 13.425 3.750 13.715 4.070 ;
            RECT 13.655 0.905 13.945 1.135 ;
            RECT 14.115 1.415 14.405 1.645 ;
            RECT 14.345 3.200 14.635 3.430 ;
            RECT 14.345 3.750 14.635 4.070 ;
            RECT 14.575 0.990 14.865 1.220 ;
            RECT 14.650 1.035 14.790 2.480 ;
            RECT 15.265 3.750 15.555 4.070 ;
            RECT 15.955 0.565 16.245 0.795 ;
            RECT 16.030 0.610 18.240 0.750 ;
            RECT 17.105 3.750 17.395 4.070 ;
            RECT 17.565 0.990 17.855 1.220 ;
            RECT 17.640 1.035 17.780 2.480 ;
            RECT 18.025 0.565 18.315 0.795 ;
            RECT 18.025 3.750 18.315 4.070 ;
            RECT 19.175 0.905 19.465 1.135 ;
            RECT 19.250 0.950 23.530 1.090 ;
            RECT 19.865 2.010 20.155 2.240 ;
            RECT 19.865 4.220 20.155 4.450 ;
            RECT 19.940 0.950 20.080 2.195 ;
            RECT 19.940 2.960 20.080 4.405 ;
            RECT 20.325 3.625 20.615 3.855 ;
            RECT 20.400 3.245 20.540 3.810 ;
            RECT 20.400 3.245 21.000 3.385 ;
            RECT 20.785 1.415 21.075 1.645 ;
            RECT 20.785 3.200 21.075 3.430 ;
            RECT 20.860 1.460 23.990 1.600 ;
            RECT 21.245 2.435 21.535 2.480 ;
            RECT 21.705 0.905 21.995 1.135 ;
            RECT 22.165 3.750 22.455 4.070 ;
            RECT 22.625 3.200 22.915 3.430 ;
            RECT 22.700 3.245 24.220 3.385 ;
            RECT 23.085 3.750 23.375 4.070 ;
            RECT 23.315 0.905 23.605 1.135 ;
            RECT 23.775 1.415 24.065 1.645 ;
            RECT 23.990 4.630 24.310 4.890 ;
            RECT 24.005 3.200 24.295 3.430 ;
            RECT 24.005 3.750 24.295 4.070 ;
            RECT 24.080 3.840 24.220 4.830 ;
            RECT 24.235 0.990 24.525 1.220 ;
            RECT 24.310 1.035 24.450 2.480 ;
            RECT 24.925 3.750 25.215 4.070 ;
            RECT 25.615 0.565 25.905 0.795 ;
            RECT 25.690 0.610 27.900 0.750 ;
            RECT 25.830 4.630 26.150 4.890 ;
            RECT 25.860 3.835 26.120 4.155 ;
            RECT 25.920 3.925 26.060 4.830 ;
            RECT 26.765 3.750 27.055 4.070 ;
            RECT 27.225 0.990 27.515 1.220 ;
            RECT 27.300 1.035 27.440 2.480 ;
            RECT 27.685 0.565 27.975 0.795 ;
            RECT 27.685 3.750 27.975 4.070 ;
            RECT 28.130 3.185 28.450 3.445 ;
            RECT 28.160 4.175 28.420 4.495 ;
            RECT 28.220 3.245 28.360 4.405 ;
            RECT 28.590 4.630 28.910 4.890 ;
            RECT 28.620 3.155 28.880 3.475 ;
            RECT 28.680 3.245 28.820 4.830 ;
        LAYER met2 ;
            RECT 4.300 2.735 4.440 3.895 ;
            RECT 4.300 2.735 28.820 2.875 ;
            RECT 4.300 3.755 5.360 3.895 ;
            RECT 4.670 3.185 4.990 3.445 ;
            RECT 4.670 4.630 4.990 4.890 ;
            RECT 4.760 3.075 4.900 3.385 ;
            RECT 4.760 3.075 13.640 3.215 ;
            RECT 4.760 4.690 7.200 4.830 ;
            RECT 5.160 3.750 5.420 4.070 ;
            RECT 6.080 3.750 6.340 4.070 ;
            RECT 6.140 3.925 6.280 4.405 ;
            RECT 6.140 4.265 22.380 4.405 ;
            RECT 6.540 3.410 6.800 3.730 ;
            RECT 6.600 3.415 12.720 3.555 ;
            RECT 6.970 3.780 7.290 4.040 ;
            RECT 6.970 4.630 7.290 4.890 ;
            RECT 7.000 3.750 7.260 4.070 ;
            RECT 7.060 4.690 7.200 5.255 ;
            RECT 7.060 5.115 24.680 5.255 ;
            RECT 12.490 3.780 12.810 4.040 ;
            RECT 12.490 4.630 12.810 4.890 ;
            RECT 12.520 3.750 12.780 4.070 ;
            RECT 12.580 3.415 12.720 3.895 ;
            RECT 12.580 4.690 24.220 4.830 ;
            RECT 13.440 3.750 13.700 4.070 ;
            RECT 13.500 3.075 13.640 3.895 ;
            RECT 14.360 3.750 14.620 4.070 ;
            RECT 14.420 3.925 14.560 4.405 ;
            RECT 15.280 3.750 15.540 4.070 ;
            RECT 15.340 2.735 15.480 3.895 ;
            RECT 17.120 3.750 17.380 4.070 ;
            RECT 17.180 3.075 17.320 3.895 ;
            RECT 17.180 3.075 28.360 3.215 ;
            RECT 18.040 3.750 18.300 4.070 ;
            RECT 18.100 3.415 18.240 3.895 ;
            RECT 18.100 3.415 27.900 3.555 ;
            RECT 22.180 3.750 22.440 4.070 ;
            RECT 22.240 3.925 22.380 4.405 ;
            RECT 23.100 3.750 23.360 4.070 ;
            RECT 23.160 3.925 23.300 4.405 ;
            RECT 23.160 4.265 24.680 4.405 ;
            RECT 23.990 3.780 24.310 4.040 ;
            RECT 23.990 4.630 24.310 4.890 ;
            RECT 24.020 3.750 24.280 4.070 ;
            RECT 24.540 4.265 24.680 5.255 ;
            RECT 24.940 3.750 25.200 4.070 ;
            RECT 25.000 3.925 26.060 4.065 ;
            RECT 25.830 3.865 26.150 4.125 ;
            RECT 25.830 4.630 26.150 4.890 ;
            RECT 25.920 4.690 28.820 4.830 ;
            RECT 26.780 3.750 27.040 4.070 ;
            RECT 26.840 3.925 26.980 4.405 ;
            RECT 26.840 4.265 28.360 4.405 ;
            RECT 27.700 3.750 27.960 4.070 ;
            RECT 27.760 3.415 27.900 3.895 ;
            RECT 28.130 3.185 28.450 3.445 ;
            RECT 28.130 4.205 28.450 4.465 ;
            RECT 28.220 3.075 28.360 3.385 ;
            RECT 28.590 4.630 28.910 4.890 ;
            RECT 28.620 3.155 28.880 3.475 ;
            RECT 28.680 2.735 28.820 3.385 ;
    END
END olrow_pfal__prmaj_1
END LIBRARY

