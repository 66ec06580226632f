# uctile_ckdrv_tiled_x1 abstract, written by Magic's lef write from magic/views.tcl
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO uctile_ckdrv_tiled_x1
  CLASS BLOCK ;
  FOREIGN uctile_ckdrv_tiled_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.120 BY 7.560 ;
  PIN CK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.390000 ;
    PORT
      LAYER GatPoly ;
        RECT 1.600 7.080 1.730 7.260 ;
        RECT 2.110 7.080 2.240 7.260 ;
        RECT 1.600 6.560 1.730 6.630 ;
        RECT 2.110 6.560 2.240 6.630 ;
        RECT 1.515 6.260 1.815 6.560 ;
        RECT 2.025 6.260 2.325 6.560 ;
        RECT 1.515 4.630 1.815 4.930 ;
        RECT 2.025 4.630 2.325 4.930 ;
        RECT 1.600 4.560 1.730 4.630 ;
        RECT 2.110 4.560 2.240 4.630 ;
        RECT 1.600 4.080 1.730 4.260 ;
        RECT 2.110 4.080 2.240 4.260 ;
        RECT 7.360 3.300 7.490 3.480 ;
        RECT 7.870 3.300 8.000 3.480 ;
        RECT 7.360 2.930 7.490 3.000 ;
        RECT 7.870 2.930 8.000 3.000 ;
        RECT 7.275 2.630 7.575 2.930 ;
        RECT 7.785 2.630 8.085 2.930 ;
        RECT 7.275 1.000 7.575 1.300 ;
        RECT 7.785 1.000 8.085 1.300 ;
        RECT 7.360 0.930 7.490 1.000 ;
        RECT 7.870 0.930 8.000 1.000 ;
        RECT 7.360 0.300 7.490 0.480 ;
        RECT 7.870 0.300 8.000 0.480 ;
      LAYER Metal1 ;
        RECT 1.410 6.330 2.430 6.490 ;
        RECT 2.095 5.625 2.255 6.330 ;
        RECT 2.030 5.415 2.320 5.625 ;
        RECT 2.095 4.860 2.255 5.415 ;
        RECT 1.410 4.700 2.430 4.860 ;
        RECT 7.170 2.700 8.190 2.860 ;
        RECT 7.855 2.145 8.015 2.700 ;
        RECT 7.790 1.935 8.080 2.145 ;
        RECT 7.855 1.230 8.015 1.935 ;
        RECT 7.170 1.070 8.190 1.230 ;
      LAYER Metal2 ;
        RECT 0.590 5.625 0.850 5.665 ;
        RECT 0.575 5.415 0.865 5.625 ;
        RECT 0.590 2.145 0.850 5.415 ;
        RECT 2.030 5.270 2.320 5.770 ;
        RECT 0.575 1.935 0.865 2.145 ;
        RECT 0.590 1.895 0.850 1.935 ;
        RECT 7.790 1.790 8.080 2.290 ;
      LAYER Metal3 ;
        RECT 0.575 5.415 2.320 5.625 ;
        RECT 0.575 1.935 8.080 2.145 ;
    END
  END CK
  PIN CKP
    DIRECTION OUTPUT ;
    USE CLOCK ;
    ANTENNADIFFAREA 0.570000 ;
    PORT
      LAYER Metal1 ;
        RECT 4.140 6.745 4.440 7.045 ;
        RECT 5.160 6.745 5.460 7.045 ;
        RECT 4.160 6.700 4.420 6.745 ;
        RECT 5.180 6.700 5.440 6.745 ;
        RECT 4.650 4.220 4.950 4.520 ;
        RECT 4.650 3.040 4.950 3.340 ;
      LAYER Metal2 ;
        RECT 4.140 6.705 6.610 7.005 ;
        RECT 4.650 4.260 6.130 4.560 ;
        RECT 5.870 3.930 6.130 4.260 ;
        RECT 6.350 3.930 6.610 6.705 ;
        RECT 5.870 3.630 6.610 3.930 ;
        RECT 5.870 3.300 6.130 3.630 ;
        RECT 4.650 3.000 6.130 3.300 ;
        RECT 6.350 0.690 6.610 3.630 ;
      LAYER Metal3 ;
        RECT 0.000 6.620 9.120 6.820 ;
        RECT 0.000 0.740 9.120 0.940 ;
    END
  END CKP
  PIN CKN
    DIRECTION OUTPUT ;
    USE CLOCK ;
    ANTENNADIFFAREA 0.285000 ;
    PORT
      LAYER Metal1 ;
        RECT 7.530 3.040 7.830 3.340 ;
        RECT 7.550 0.815 7.810 0.860 ;
        RECT 7.530 0.515 7.830 0.815 ;
      LAYER Metal2 ;
        RECT 8.750 3.300 9.010 4.770 ;
        RECT 7.530 3.000 9.010 3.300 ;
        RECT 8.750 0.855 9.010 3.000 ;
        RECT 7.530 0.555 9.010 0.855 ;
      LAYER Metal3 ;
        RECT 0.000 4.520 9.120 4.720 ;
        RECT 0.000 2.840 9.120 3.040 ;
    END
  END CKN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 9.120 7.780 ;
        RECT 1.280 6.700 1.540 7.340 ;
        RECT 2.300 6.700 2.560 7.340 ;
        RECT 3.650 6.700 3.910 7.340 ;
        RECT 4.670 6.700 4.930 7.340 ;
        RECT 5.690 6.700 5.950 7.340 ;
        RECT 7.040 0.220 7.300 0.860 ;
        RECT 8.060 0.220 8.320 0.860 ;
        RECT 0.000 -0.220 9.120 0.220 ;
      LAYER Metal2 ;
        RECT 0.055 0.005 0.345 7.555 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.280 4.000 1.540 4.490 ;
        RECT 2.300 4.000 2.560 4.490 ;
        RECT 4.160 4.000 4.420 4.490 ;
        RECT 5.180 4.000 5.440 4.490 ;
        RECT 0.000 3.560 9.120 4.000 ;
        RECT 4.160 3.070 4.420 3.560 ;
        RECT 5.180 3.070 5.440 3.560 ;
        RECT 7.040 3.070 7.300 3.560 ;
        RECT 8.060 3.070 8.320 3.560 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 3.970 7.080 4.100 7.260 ;
        RECT 4.480 7.080 4.610 7.260 ;
        RECT 4.990 7.080 5.120 7.260 ;
        RECT 5.500 7.080 5.630 7.260 ;
        RECT 3.970 6.560 4.100 6.630 ;
        RECT 4.480 6.560 4.610 6.630 ;
        RECT 4.990 6.560 5.120 6.630 ;
        RECT 5.500 6.560 5.630 6.630 ;
        RECT 3.885 6.260 4.185 6.560 ;
        RECT 4.395 6.260 4.695 6.560 ;
        RECT 4.905 6.260 5.205 6.560 ;
        RECT 5.415 6.260 5.715 6.560 ;
        RECT 4.395 4.630 4.695 4.930 ;
        RECT 4.905 4.630 5.205 4.930 ;
        RECT 4.480 4.560 4.610 4.630 ;
        RECT 4.990 4.560 5.120 4.630 ;
        RECT 4.480 4.080 4.610 4.260 ;
        RECT 4.990 4.080 5.120 4.260 ;
        RECT 4.480 3.300 4.610 3.480 ;
        RECT 4.990 3.300 5.120 3.480 ;
        RECT 4.480 2.930 4.610 3.000 ;
        RECT 4.990 2.930 5.120 3.000 ;
        RECT 4.395 2.630 4.695 2.930 ;
        RECT 4.905 2.630 5.205 2.930 ;
      LAYER Metal1 ;
        RECT 1.770 6.745 2.070 7.045 ;
        RECT 1.790 6.700 2.050 6.745 ;
        RECT 3.780 6.330 5.820 6.490 ;
        RECT 4.465 5.625 4.625 6.330 ;
        RECT 4.400 5.415 4.690 5.625 ;
        RECT 3.470 4.860 3.730 5.000 ;
        RECT 3.470 4.700 5.310 4.860 ;
        RECT 1.770 4.220 2.070 4.520 ;
        RECT 3.470 2.700 5.310 2.860 ;
        RECT 3.470 2.560 3.730 2.700 ;
      LAYER Metal2 ;
        RECT 0.000 7.555 9.120 7.560 ;
        RECT 0.000 0.005 0.055 7.555 ;
        RECT 0.345 7.100 9.120 7.555 ;
        RECT 0.345 5.665 0.960 7.100 ;
        RECT 2.880 7.005 3.840 7.100 ;
        RECT 5.760 7.005 6.720 7.100 ;
      LAYER Metal2 ;
        RECT 1.770 6.705 3.220 7.005 ;
      LAYER Metal2 ;
        RECT 0.345 5.625 0.590 5.665 ;
        RECT 0.850 5.625 0.960 5.665 ;
        RECT 0.345 5.415 0.575 5.625 ;
        RECT 0.865 5.415 0.960 5.625 ;
        RECT 0.345 2.145 0.590 5.415 ;
        RECT 0.850 4.240 0.960 5.415 ;
        RECT 2.880 5.625 3.020 6.705 ;
      LAYER Metal2 ;
        RECT 3.020 5.625 3.220 6.705 ;
      LAYER Metal2 ;
        RECT 3.220 5.770 3.840 7.005 ;
        RECT 3.220 5.625 3.470 5.770 ;
      LAYER Metal2 ;
        RECT 3.470 5.625 4.690 5.770 ;
      LAYER Metal2 ;
        RECT 2.880 5.415 2.975 5.625 ;
      LAYER Metal2 ;
        RECT 2.975 5.415 4.690 5.625 ;
      LAYER Metal2 ;
        RECT 2.880 4.560 3.020 5.415 ;
      LAYER Metal2 ;
        RECT 3.020 4.560 3.220 5.415 ;
        RECT 1.770 4.260 3.220 4.560 ;
      LAYER Metal2 ;
        RECT 3.220 4.260 3.470 5.415 ;
      LAYER Metal2 ;
        RECT 3.470 5.270 4.690 5.415 ;
      LAYER Metal2 ;
        RECT 2.880 4.240 3.470 4.260 ;
        RECT 0.850 3.320 3.470 4.240 ;
        RECT 0.850 2.145 0.960 3.320 ;
        RECT 0.345 1.935 0.575 2.145 ;
        RECT 0.865 1.935 0.960 2.145 ;
        RECT 0.345 1.895 0.590 1.935 ;
        RECT 0.850 1.895 0.960 1.935 ;
        RECT 0.345 0.460 0.960 1.895 ;
        RECT 2.880 2.560 3.470 3.320 ;
      LAYER Metal2 ;
        RECT 3.470 2.560 3.730 5.270 ;
      LAYER Metal2 ;
        RECT 3.730 4.240 3.840 5.270 ;
        RECT 5.760 4.560 6.350 6.705 ;
        RECT 5.760 4.240 5.870 4.260 ;
        RECT 3.730 3.320 5.870 4.240 ;
        RECT 6.130 3.930 6.350 4.560 ;
        RECT 6.610 4.240 6.720 7.005 ;
        RECT 8.640 4.770 9.120 7.100 ;
        RECT 8.640 4.240 8.750 4.770 ;
        RECT 3.730 2.560 3.840 3.320 ;
        RECT 5.760 3.300 5.870 3.320 ;
        RECT 6.130 3.000 6.350 3.630 ;
        RECT 2.880 0.460 3.840 2.560 ;
        RECT 5.760 0.690 6.350 3.000 ;
        RECT 6.610 3.320 8.750 4.240 ;
        RECT 6.610 0.690 6.720 3.320 ;
        RECT 8.640 3.300 8.750 3.320 ;
        RECT 8.640 0.855 8.750 3.000 ;
        RECT 5.760 0.460 6.720 0.690 ;
        RECT 9.010 0.555 9.120 4.770 ;
        RECT 8.640 0.460 9.120 0.555 ;
        RECT 0.345 0.005 9.120 0.460 ;
        RECT 0.000 0.000 9.120 0.005 ;
      LAYER Metal3 ;
        RECT 0.000 7.100 9.120 7.560 ;
      LAYER Metal3 ;
        RECT 2.975 5.415 4.690 5.625 ;
      LAYER Metal3 ;
        RECT 0.000 3.320 9.120 4.240 ;
        RECT 0.000 0.000 9.120 0.460 ;
  END
END uctile_ckdrv_tiled_x1
END LIBRARY

