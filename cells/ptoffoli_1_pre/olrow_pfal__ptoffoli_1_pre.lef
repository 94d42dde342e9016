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
    SIZE 7.820 BY 5.440 ;
    SYMMETRY X Y ;
    SITE olrow_pfal_site ;
    PIN C_H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.905 3.825 3.075 4.675 ;
        END
    END C_H
    PIN C_L
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.985 3.825 2.615 3.995 ;
        END
    END C_L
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
                RECT 4.285 3.825 4.455 4.675 ;
        END
    END P_L
    PIN Q_H
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 7.505 3.485 7.675 4.335 ;
        END
    END Q_H
    PIN Q_L
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 6.125 3.825 6.755 3.995 ;
        END
    END Q_L
    PIN R_H
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.745 3.485 4.915 4.335 ;
        END
    END R_H
    PIN R_L
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 5.205 3.825 5.375 4.675 ;
        END
    END R_L
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 7.820 0.240 ;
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
                RECT 0.000 2.480 7.820 2.960 ;
        END
    END VPC
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 5.200 7.820 5.680 ;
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
            RECT 0.720 3.740 1.695 3.910 ;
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
            RECT 1.525 3.740 1.695 4.420 ;
            RECT 1.525 4.250 1.925 4.420 ;
            RECT 1.695 4.235 1.755 4.420 ;
            RECT 1.755 4.235 1.925 4.925 ;
            RECT 1.870 0.595 2.040 3.485 ;
            RECT 1.985 0.515 2.155 1.205 ;
            RECT 2.215 3.660 2.385 3.825 ;
            RECT 2.445 0.515 2.615 1.205 ;
            RECT 2.445 1.020 2.615 2.635 ;
            RECT 2.675 3.070 2.845 3.400 ;
            RECT 2.675 3.230 3.075 3.400 ;
            RECT 2.905 0.515 3.075 1.205 ;
            RECT 2.905 3.230 3.075 3.825 ;
            RECT 3.595 0.725 3.765 1.415 ;
            RECT 3.595 1.190 3.765 2.380 ;
            RECT 3.595 2.210 6.985 2.380 ;
            RECT 3.825 3.660 3.995 3.825 ;
            RECT 4.055 0.725 4.225 1.415 ;
            RECT 4.055 1.190 4.225 1.955 ;
            RECT 4.285 3.070 4.455 3.400 ;
            RECT 4.285 3.230 4.455 3.825 ;
            RECT 4.515 0.725 4.685 1.415 ;
            RECT 4.515 1.190 4.685 1.955 ;
            RECT 4.745 2.635 4.915 3.485 ;
            RECT 4.745 2.635 6.755 2.805 ;
            RECT 4.975 0.725 5.145 1.415 ;
            RECT 5.205 3.070 5.375 3.400 ;
            RECT 5.205 3.145 6.295 3.315 ;
            RECT 5.205 3.230 5.375 3.825 ;
            RECT 5.435 0.725 5.605 1.415 ;
            RECT 5.435 1.190 5.605 1.785 ;
            RECT 5.435 1.615 7.445 1.785 ;
            RECT 5.665 3.660 5.835 3.990 ;
            RECT 5.895 0.725 6.065 1.415 ;
            RECT 6.125 3.070 6.295 3.400 ;
            RECT 6.355 0.725 6.525 1.415 ;
            RECT 6.585 2.635 6.755 3.400 ;
            RECT 6.585 3.660 6.755 3.825 ;
            RECT 6.815 0.725 6.985 1.415 ;
            RECT 6.815 2.040 6.985 2.380 ;
            RECT 7.045 3.070 7.215 3.400 ;
            RECT 7.045 3.230 7.215 3.655 ;
            RECT 7.045 3.485 7.505 3.655 ;
            RECT 7.275 0.725 7.445 1.415 ;
            RECT 7.275 1.190 7.445 1.785 ;
        LAYER met1 ;
            RECT 0.275 2.960 0.415 4.235 ;
            RECT 0.275 4.095 1.220 4.235 ;
            RECT 0.315 0.905 0.605 1.135 ;
            RECT 0.390 0.950 5.130 1.090 ;
            RECT 0.660 3.285 0.950 3.515 ;
            RECT 0.735 3.330 2.025 3.470 ;
            RECT 1.005 2.010 1.295 2.240 ;
            RECT 1.005 4.220 1.295 4.450 ;
            RECT 1.080 0.950 1.220 2.195 ;
            RECT 1.080 4.095 1.220 4.405 ;
            RECT 1.810 1.330 2.100 1.560 ;
            RECT 1.810 3.285 2.100 3.515 ;
            RECT 1.885 1.375 6.050 1.515 ;
            RECT 2.385 2.435 2.675 2.480 ;
            RECT 2.845 0.905 3.135 1.135 ;
            RECT 3.995 1.755 4.285 1.985 ;
            RECT 4.070 1.800 4.210 2.480 ;
            RECT 4.455 1.755 4.745 1.985 ;
            RECT 4.530 1.800 6.510 1.940 ;
            RECT 4.915 0.905 5.205 1.135 ;
            RECT 5.605 3.710 5.895 3.940 ;
            RECT 5.680 3.245 5.820 3.895 ;
            RECT 5.680 3.245 6.740 3.385 ;
            RECT 5.835 1.160 6.125 1.390 ;
            RECT 5.910 1.205 6.050 1.515 ;
            RECT 6.295 1.160 6.585 1.390 ;
            RECT 6.370 1.205 6.510 1.940 ;
            RECT 6.525 3.200 6.815 3.430 ;
            RECT 6.755 1.160 7.045 1.390 ;
            RECT 6.755 2.010 7.045 2.240 ;
            RECT 6.830 1.205 6.970 2.195 ;
    END
END olrow_pfal__ptoffoli_1_pre
END LIBRARY

