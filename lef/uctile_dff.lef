# uctile_dff abstract, written by Magic's lef write from magic/views.tcl
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO uctile_dff
  CLASS BLOCK ;
  FOREIGN uctile_dff ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.680 BY 3.780 ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER GatPoly ;
        RECT 0.655 2.930 0.785 3.110 ;
        RECT 0.655 1.520 0.785 2.630 ;
        RECT 0.570 1.220 0.870 1.520 ;
        RECT 0.655 1.150 0.785 1.220 ;
        RECT 0.655 0.670 0.785 0.850 ;
      LAYER Metal1 ;
        RECT 0.570 1.290 0.870 1.600 ;
      LAYER Metal2 ;
        RECT 0.620 1.250 0.820 2.530 ;
    END
  END D
  PIN CKP
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER GatPoly ;
        RECT 2.190 3.000 2.490 3.300 ;
        RECT 5.310 3.000 5.610 3.300 ;
        RECT 2.275 2.855 2.405 3.000 ;
        RECT 5.395 2.855 5.525 3.000 ;
        RECT 2.275 1.075 2.405 2.705 ;
        RECT 5.395 1.075 5.525 2.705 ;
        RECT 2.275 0.745 2.405 0.925 ;
        RECT 5.395 0.745 5.525 0.925 ;
      LAYER Metal1 ;
        RECT 2.190 3.070 2.490 3.380 ;
        RECT 5.310 3.070 5.610 3.380 ;
      LAYER Metal2 ;
        RECT 2.195 2.795 2.485 3.320 ;
        RECT 5.315 2.795 5.605 3.320 ;
      LAYER Metal3 ;
        RECT 0.000 2.840 7.680 3.040 ;
    END
  END CKP
  PIN CKN
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER GatPoly ;
        RECT 1.705 2.855 1.835 3.035 ;
        RECT 5.965 2.855 6.095 3.035 ;
        RECT 1.705 1.075 1.835 2.705 ;
        RECT 5.965 1.075 6.095 2.705 ;
        RECT 1.705 0.780 1.835 0.925 ;
        RECT 5.965 0.780 6.095 0.925 ;
        RECT 1.620 0.480 1.920 0.780 ;
        RECT 5.880 0.480 6.180 0.780 ;
      LAYER Metal1 ;
        RECT 1.620 0.400 1.920 0.710 ;
        RECT 5.880 0.400 6.180 0.710 ;
      LAYER Metal2 ;
        RECT 1.625 0.460 1.915 0.985 ;
        RECT 5.885 0.460 6.175 0.985 ;
      LAYER Metal3 ;
        RECT 0.000 0.740 7.680 0.940 ;
    END
  END CKN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.204000 ;
    PORT
      LAYER Metal1 ;
        RECT 4.010 2.675 4.300 3.000 ;
        RECT 4.010 0.780 4.300 1.105 ;
      LAYER Metal2 ;
        RECT 3.980 0.855 4.260 2.925 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 7.680 4.000 ;
        RECT 0.845 2.700 1.105 3.560 ;
        RECT 3.005 2.700 3.265 3.560 ;
        RECT 4.535 2.700 4.795 3.560 ;
        RECT 6.695 2.700 6.955 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.845 0.220 1.105 1.080 ;
        RECT 3.005 0.220 3.265 1.080 ;
        RECT 4.535 0.220 4.795 1.080 ;
        RECT 6.695 0.220 6.955 1.080 ;
        RECT 0.000 -0.220 7.680 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 1.165 2.930 1.295 3.110 ;
        RECT 2.815 2.930 2.945 3.110 ;
        RECT 3.325 2.930 3.455 3.110 ;
        RECT 4.345 2.930 4.475 3.110 ;
        RECT 4.855 2.930 4.985 3.110 ;
        RECT 6.505 2.930 6.635 3.110 ;
        RECT 7.015 2.930 7.145 3.110 ;
        RECT 1.165 2.560 1.295 2.630 ;
        RECT 2.815 2.560 2.945 2.630 ;
        RECT 1.080 2.260 1.380 2.560 ;
        RECT 2.730 2.260 3.030 2.560 ;
        RECT 3.325 1.520 3.455 2.630 ;
        RECT 4.345 1.520 4.475 2.630 ;
        RECT 4.855 2.560 4.985 2.630 ;
        RECT 6.505 2.560 6.635 2.630 ;
        RECT 4.770 2.260 5.070 2.560 ;
        RECT 6.420 2.260 6.720 2.560 ;
        RECT 7.015 1.520 7.145 2.630 ;
        RECT 1.080 1.220 1.380 1.520 ;
        RECT 2.730 1.220 3.030 1.520 ;
        RECT 3.240 1.220 3.540 1.520 ;
        RECT 4.260 1.220 4.560 1.520 ;
        RECT 4.770 1.220 5.070 1.520 ;
        RECT 6.420 1.220 6.720 1.520 ;
        RECT 6.930 1.220 7.230 1.520 ;
        RECT 1.165 1.150 1.295 1.220 ;
        RECT 2.815 1.150 2.945 1.220 ;
        RECT 3.325 1.150 3.455 1.220 ;
        RECT 4.345 1.150 4.475 1.220 ;
        RECT 4.855 1.150 4.985 1.220 ;
        RECT 6.505 1.150 6.635 1.220 ;
        RECT 7.015 1.150 7.145 1.220 ;
        RECT 1.165 0.670 1.295 0.850 ;
        RECT 2.815 0.670 2.945 0.850 ;
        RECT 3.325 0.670 3.455 0.850 ;
        RECT 4.345 0.670 4.475 0.850 ;
        RECT 4.855 0.670 4.985 0.850 ;
        RECT 6.505 0.670 6.635 0.850 ;
        RECT 7.015 0.670 7.145 0.850 ;
      LAYER Metal1 ;
        RECT 0.165 2.700 0.595 2.860 ;
        RECT 1.355 2.700 1.615 3.180 ;
        RECT 1.925 2.700 2.185 2.860 ;
        RECT 0.165 2.490 0.325 2.700 ;
        RECT 0.095 2.180 0.395 2.490 ;
        RECT 1.080 2.180 1.380 2.490 ;
        RECT 0.165 1.970 0.325 2.180 ;
        RECT 1.975 1.970 2.135 2.700 ;
        RECT 2.365 2.670 2.825 2.890 ;
        RECT 3.500 2.675 3.790 3.000 ;
        RECT 4.975 2.670 5.435 2.890 ;
        RECT 5.615 2.700 5.875 2.860 ;
        RECT 6.185 2.700 6.445 3.180 ;
        RECT 2.730 2.180 3.030 2.490 ;
        RECT 4.770 2.180 5.070 2.490 ;
        RECT 5.665 1.970 5.825 2.700 ;
        RECT 7.190 2.675 7.480 3.000 ;
        RECT 6.420 2.180 6.720 2.490 ;
        RECT 0.165 1.810 1.310 1.970 ;
        RECT 0.165 1.080 0.325 1.810 ;
        RECT 1.150 1.450 1.310 1.810 ;
        RECT 1.975 1.810 3.470 1.970 ;
        RECT 1.975 1.600 2.135 1.810 ;
        RECT 1.100 1.290 1.360 1.450 ;
        RECT 1.905 1.290 2.205 1.600 ;
        RECT 2.730 1.290 3.030 1.600 ;
        RECT 3.310 1.450 3.470 1.810 ;
        RECT 4.330 1.810 7.160 1.970 ;
        RECT 4.330 1.450 4.490 1.810 ;
        RECT 3.260 1.290 3.520 1.450 ;
        RECT 4.280 1.290 4.540 1.450 ;
        RECT 4.770 1.290 5.070 1.600 ;
        RECT 0.165 0.920 0.595 1.080 ;
        RECT 1.285 0.890 1.745 1.110 ;
        RECT 1.975 1.080 2.135 1.290 ;
        RECT 1.925 0.920 2.185 1.080 ;
        RECT 2.495 0.600 2.755 1.080 ;
        RECT 3.500 0.780 3.790 1.105 ;
        RECT 5.665 1.080 5.825 1.810 ;
        RECT 6.420 1.290 6.720 1.600 ;
        RECT 7.000 1.450 7.160 1.810 ;
        RECT 6.950 1.290 7.210 1.450 ;
        RECT 5.045 0.600 5.305 1.080 ;
        RECT 5.615 0.920 5.875 1.080 ;
        RECT 6.055 0.890 6.515 1.110 ;
        RECT 7.190 0.780 7.480 1.105 ;
      LAYER Metal2 ;
        RECT 0.000 3.320 7.680 3.780 ;
      LAYER Metal2 ;
        RECT 0.100 1.990 0.390 2.490 ;
        RECT 1.130 1.745 1.330 2.530 ;
        RECT 2.735 1.990 3.025 2.490 ;
        RECT 1.910 1.290 2.200 1.790 ;
        RECT 3.540 1.495 3.750 2.925 ;
        RECT 4.775 2.280 5.065 2.780 ;
        RECT 2.735 1.295 3.750 1.495 ;
        RECT 3.540 0.855 3.750 1.295 ;
        RECT 4.560 1.500 4.770 2.035 ;
        RECT 6.470 1.745 6.670 2.530 ;
        RECT 4.560 1.290 5.065 1.500 ;
        RECT 7.230 1.495 7.440 2.925 ;
        RECT 6.425 1.295 7.440 1.495 ;
        RECT 7.230 0.855 7.440 1.295 ;
      LAYER Metal2 ;
        RECT 0.000 0.000 7.680 0.460 ;
      LAYER Metal3 ;
        RECT 0.000 3.320 7.680 3.780 ;
      LAYER Metal3 ;
        RECT 0.100 2.285 3.025 2.485 ;
        RECT 4.775 2.285 7.480 2.485 ;
        RECT 1.085 1.790 3.790 1.990 ;
        RECT 4.520 1.790 6.715 1.990 ;
        RECT 1.910 1.295 5.065 1.495 ;
      LAYER Metal3 ;
        RECT 0.000 0.000 7.680 0.460 ;
  END
END uctile_dff
END LIBRARY

