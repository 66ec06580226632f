# uctile_ckdrv_finger_x1 abstract, written by Magic's lef write from magic/views.tcl
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO uctile_ckdrv_finger_x1
  CLASS BLOCK ;
  FOREIGN uctile_ckdrv_finger_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.160 BY 7.560 ;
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
        RECT 6.400 3.300 6.530 3.480 ;
        RECT 6.910 3.300 7.040 3.480 ;
        RECT 6.400 2.930 6.530 3.000 ;
        RECT 6.910 2.930 7.040 3.000 ;
        RECT 6.315 2.630 6.615 2.930 ;
        RECT 6.825 2.630 7.125 2.930 ;
        RECT 6.315 1.000 6.615 1.300 ;
        RECT 6.825 1.000 7.125 1.300 ;
        RECT 6.400 0.930 6.530 1.000 ;
        RECT 6.910 0.930 7.040 1.000 ;
        RECT 6.400 0.300 6.530 0.480 ;
        RECT 6.910 0.300 7.040 0.480 ;
      LAYER Metal1 ;
        RECT 1.410 6.330 2.430 6.490 ;
        RECT 2.095 5.625 2.255 6.330 ;
        RECT 2.030 5.415 2.320 5.625 ;
        RECT 2.095 4.860 2.255 5.415 ;
        RECT 1.410 4.700 2.430 4.860 ;
        RECT 6.210 2.700 7.230 2.860 ;
        RECT 6.895 2.145 7.055 2.700 ;
        RECT 6.830 1.935 7.120 2.145 ;
        RECT 6.895 1.230 7.055 1.935 ;
        RECT 6.210 1.070 7.230 1.230 ;
      LAYER Metal2 ;
        RECT 0.590 5.625 0.850 5.665 ;
        RECT 0.575 5.415 0.865 5.625 ;
        RECT 0.590 2.145 0.850 5.415 ;
        RECT 2.030 5.270 2.320 5.770 ;
        RECT 0.575 1.935 0.865 2.145 ;
        RECT 0.590 1.895 0.850 1.935 ;
        RECT 6.830 1.790 7.120 2.290 ;
      LAYER Metal3 ;
        RECT 0.575 5.415 2.320 5.625 ;
        RECT 0.575 1.935 7.120 2.145 ;
    END
  END CK
  PIN CKP
    DIRECTION OUTPUT ;
    USE CLOCK ;
    ANTENNADIFFAREA 0.570000 ;
    PORT
      LAYER Metal1 ;
        RECT 4.190 6.820 4.450 7.010 ;
        RECT 4.170 6.520 4.470 6.820 ;
        RECT 4.190 6.250 4.450 6.520 ;
        RECT 4.190 4.670 4.450 4.790 ;
        RECT 4.170 4.370 4.470 4.670 ;
        RECT 4.190 4.330 4.450 4.370 ;
      LAYER Metal2 ;
        RECT 5.390 6.780 5.650 6.870 ;
        RECT 4.170 6.480 5.650 6.780 ;
        RECT 5.390 4.710 5.650 6.480 ;
        RECT 4.170 4.410 5.650 4.710 ;
        RECT 5.390 0.690 5.650 4.410 ;
      LAYER Metal3 ;
        RECT 0.000 6.620 8.160 6.820 ;
        RECT 0.000 0.740 8.160 0.940 ;
    END
  END CKP
  PIN CKN
    DIRECTION OUTPUT ;
    USE CLOCK ;
    ANTENNADIFFAREA 0.285000 ;
    PORT
      LAYER Metal1 ;
        RECT 6.570 3.040 6.870 3.340 ;
        RECT 6.590 0.815 6.850 0.860 ;
        RECT 6.570 0.515 6.870 0.815 ;
      LAYER Metal2 ;
        RECT 7.790 3.300 8.050 4.770 ;
        RECT 6.570 3.000 8.050 3.300 ;
        RECT 7.790 0.855 8.050 3.000 ;
        RECT 6.570 0.555 8.050 0.855 ;
      LAYER Metal3 ;
        RECT 0.000 4.520 8.160 4.720 ;
        RECT 0.000 2.840 8.160 3.040 ;
    END
  END CKN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 8.160 7.780 ;
        RECT 1.280 6.700 1.540 7.340 ;
        RECT 2.300 6.700 2.560 7.340 ;
        RECT 3.680 6.250 3.940 7.340 ;
        RECT 4.700 6.250 4.960 7.340 ;
        RECT 6.080 0.220 6.340 0.860 ;
        RECT 7.100 0.220 7.360 0.860 ;
        RECT 0.000 -0.220 8.160 0.220 ;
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
        RECT 3.680 4.000 3.940 4.790 ;
        RECT 4.700 4.000 4.960 4.790 ;
        RECT 0.000 3.560 8.160 4.000 ;
        RECT 6.080 3.070 6.340 3.560 ;
        RECT 7.100 3.070 7.360 3.560 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 4.000 7.080 4.130 7.260 ;
        RECT 4.510 7.080 4.640 7.260 ;
        RECT 4.000 6.110 4.130 6.180 ;
        RECT 4.510 6.110 4.640 6.180 ;
        RECT 3.915 5.810 4.215 6.110 ;
        RECT 4.425 5.810 4.725 6.110 ;
        RECT 3.915 4.930 4.215 5.230 ;
        RECT 4.425 4.930 4.725 5.230 ;
        RECT 4.000 4.860 4.130 4.930 ;
        RECT 4.510 4.860 4.640 4.930 ;
        RECT 4.000 4.080 4.130 4.260 ;
        RECT 4.510 4.080 4.640 4.260 ;
      LAYER Metal1 ;
        RECT 1.770 6.745 2.070 7.045 ;
        RECT 1.790 6.700 2.050 6.745 ;
        RECT 3.810 5.880 4.830 6.040 ;
        RECT 4.495 5.625 4.655 5.880 ;
        RECT 4.430 5.415 4.720 5.625 ;
        RECT 4.495 5.160 4.655 5.415 ;
        RECT 3.810 5.000 4.830 5.160 ;
        RECT 1.770 4.220 2.070 4.520 ;
      LAYER Metal2 ;
        RECT 0.000 7.555 8.160 7.560 ;
        RECT 0.000 0.005 0.055 7.555 ;
        RECT 0.345 7.100 8.160 7.555 ;
        RECT 0.345 5.665 0.960 7.100 ;
        RECT 2.880 7.005 3.360 7.100 ;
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
        RECT 3.220 5.625 3.360 7.005 ;
        RECT 5.280 6.870 5.760 7.100 ;
        RECT 5.280 6.780 5.390 6.870 ;
      LAYER Metal2 ;
        RECT 4.430 5.625 4.720 5.770 ;
      LAYER Metal2 ;
        RECT 2.880 5.415 2.975 5.625 ;
      LAYER Metal2 ;
        RECT 2.975 5.415 4.720 5.625 ;
      LAYER Metal2 ;
        RECT 2.880 4.560 3.020 5.415 ;
      LAYER Metal2 ;
        RECT 3.020 4.560 3.220 5.415 ;
        RECT 1.770 4.260 3.220 4.560 ;
      LAYER Metal2 ;
        RECT 3.220 4.260 3.360 5.415 ;
      LAYER Metal2 ;
        RECT 4.430 5.270 4.720 5.415 ;
      LAYER Metal2 ;
        RECT 5.280 4.710 5.390 6.480 ;
        RECT 2.880 4.240 3.360 4.260 ;
        RECT 5.280 4.240 5.390 4.410 ;
        RECT 0.850 3.320 5.390 4.240 ;
        RECT 0.850 2.145 0.960 3.320 ;
        RECT 0.345 1.935 0.575 2.145 ;
        RECT 0.865 1.935 0.960 2.145 ;
        RECT 0.345 1.895 0.590 1.935 ;
        RECT 0.850 1.895 0.960 1.935 ;
        RECT 0.345 0.460 0.960 1.895 ;
        RECT 2.880 0.460 3.360 3.320 ;
        RECT 5.280 0.690 5.390 3.320 ;
        RECT 5.650 4.240 5.760 6.870 ;
        RECT 7.680 4.770 8.160 7.100 ;
        RECT 7.680 4.240 7.790 4.770 ;
        RECT 5.650 3.320 7.790 4.240 ;
        RECT 5.650 0.690 5.760 3.320 ;
        RECT 7.680 3.300 7.790 3.320 ;
        RECT 7.680 0.855 7.790 3.000 ;
        RECT 5.280 0.460 5.760 0.690 ;
        RECT 8.050 0.555 8.160 4.770 ;
        RECT 7.680 0.460 8.160 0.555 ;
        RECT 0.345 0.005 8.160 0.460 ;
        RECT 0.000 0.000 8.160 0.005 ;
      LAYER Metal3 ;
        RECT 0.000 7.100 8.160 7.560 ;
      LAYER Metal3 ;
        RECT 2.975 5.415 4.720 5.625 ;
      LAYER Metal3 ;
        RECT 0.000 3.320 8.160 4.240 ;
        RECT 0.000 0.000 8.160 0.460 ;
  END
END uctile_ckdrv_finger_x1
END LIBRARY

