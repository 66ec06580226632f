# uctile_ckdrv_tiled_x2 abstract, written by Magic's lef write from magic/views.tcl
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO uctile_ckdrv_tiled_x2
  CLASS BLOCK ;
  FOREIGN uctile_ckdrv_tiled_x2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.000 BY 7.560 ;
  PIN CK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.780000 ;
    PORT
      LAYER GatPoly ;
        RECT 1.600 7.080 1.730 7.260 ;
        RECT 2.110 7.080 2.240 7.260 ;
        RECT 1.600 6.110 1.730 6.180 ;
        RECT 2.110 6.110 2.240 6.180 ;
        RECT 1.515 5.810 1.815 6.110 ;
        RECT 2.025 5.810 2.325 6.110 ;
        RECT 1.515 4.930 1.815 5.230 ;
        RECT 2.025 4.930 2.325 5.230 ;
        RECT 1.600 4.860 1.730 4.930 ;
        RECT 2.110 4.860 2.240 4.930 ;
        RECT 9.675 4.630 9.975 4.930 ;
        RECT 10.185 4.630 10.485 4.930 ;
        RECT 9.760 4.560 9.890 4.630 ;
        RECT 10.270 4.560 10.400 4.630 ;
        RECT 1.600 4.080 1.730 4.260 ;
        RECT 2.110 4.080 2.240 4.260 ;
        RECT 9.760 4.080 9.890 4.260 ;
        RECT 10.270 4.080 10.400 4.260 ;
        RECT 9.760 3.300 9.890 3.480 ;
        RECT 10.270 3.300 10.400 3.480 ;
        RECT 9.760 2.930 9.890 3.000 ;
        RECT 10.270 2.930 10.400 3.000 ;
        RECT 9.675 2.630 9.975 2.930 ;
        RECT 10.185 2.630 10.485 2.930 ;
        RECT 9.165 1.000 9.465 1.300 ;
        RECT 9.675 1.000 9.975 1.300 ;
        RECT 10.185 1.000 10.485 1.300 ;
        RECT 10.695 1.000 10.995 1.300 ;
        RECT 9.250 0.930 9.380 1.000 ;
        RECT 9.760 0.930 9.890 1.000 ;
        RECT 10.270 0.930 10.400 1.000 ;
        RECT 10.780 0.930 10.910 1.000 ;
        RECT 9.250 0.300 9.380 0.480 ;
        RECT 9.760 0.300 9.890 0.480 ;
        RECT 10.270 0.300 10.400 0.480 ;
        RECT 10.780 0.300 10.910 0.480 ;
      LAYER Metal1 ;
        RECT 1.410 5.880 2.430 6.040 ;
        RECT 2.095 5.625 2.255 5.880 ;
        RECT 2.030 5.415 2.320 5.625 ;
        RECT 2.095 5.160 2.255 5.415 ;
        RECT 1.410 5.000 2.430 5.160 ;
        RECT 8.750 4.860 9.010 5.000 ;
        RECT 8.750 4.700 10.590 4.860 ;
        RECT 8.750 2.700 10.590 2.860 ;
        RECT 8.750 2.560 9.010 2.700 ;
        RECT 9.680 1.935 9.970 2.145 ;
        RECT 9.745 1.230 9.905 1.935 ;
        RECT 9.060 1.070 11.100 1.230 ;
      LAYER Metal2 ;
        RECT 0.590 5.625 0.850 5.665 ;
        RECT 0.575 5.415 0.865 5.625 ;
        RECT 0.590 2.145 0.850 5.415 ;
        RECT 2.030 5.270 2.320 5.770 ;
        RECT 8.750 2.290 9.010 5.000 ;
        RECT 0.575 1.935 0.865 2.145 ;
        RECT 0.590 1.895 0.850 1.935 ;
        RECT 8.750 1.790 9.970 2.290 ;
      LAYER Metal3 ;
        RECT 0.575 5.415 2.320 5.625 ;
        RECT 0.575 1.935 9.970 2.145 ;
    END
  END CK
  PIN CKP
    DIRECTION OUTPUT ;
    USE CLOCK ;
    ANTENNADIFFAREA 1.140000 ;
    PORT
      LAYER Metal1 ;
        RECT 4.080 6.745 4.380 7.045 ;
        RECT 5.100 6.745 5.400 7.045 ;
        RECT 6.120 6.745 6.420 7.045 ;
        RECT 7.140 6.745 7.440 7.045 ;
        RECT 4.100 6.700 4.360 6.745 ;
        RECT 5.120 6.700 5.380 6.745 ;
        RECT 6.140 6.700 6.400 6.745 ;
        RECT 7.160 6.700 7.420 6.745 ;
        RECT 4.620 4.220 4.920 4.520 ;
        RECT 5.640 4.220 5.940 4.520 ;
        RECT 4.620 3.040 4.920 3.340 ;
        RECT 5.640 3.040 5.940 3.340 ;
      LAYER Metal2 ;
        RECT 4.080 6.705 8.530 7.005 ;
        RECT 4.620 4.260 7.090 4.560 ;
        RECT 6.830 3.930 7.090 4.260 ;
        RECT 8.270 3.930 8.530 6.705 ;
        RECT 6.830 3.630 8.530 3.930 ;
        RECT 6.830 3.300 7.090 3.630 ;
        RECT 4.620 3.000 7.090 3.300 ;
        RECT 8.270 0.690 8.530 3.630 ;
      LAYER Metal3 ;
        RECT 0.000 6.620 12.000 6.820 ;
        RECT 0.000 0.740 12.000 0.940 ;
    END
  END CKP
  PIN CKN
    DIRECTION OUTPUT ;
    USE CLOCK ;
    ANTENNADIFFAREA 0.570000 ;
    PORT
      LAYER Metal1 ;
        RECT 9.930 4.220 10.230 4.520 ;
        RECT 9.930 3.040 10.230 3.340 ;
        RECT 9.440 0.815 9.700 0.860 ;
        RECT 10.460 0.815 10.720 0.860 ;
        RECT 9.420 0.515 9.720 0.815 ;
        RECT 10.440 0.515 10.740 0.815 ;
      LAYER Metal2 ;
        RECT 9.930 4.260 11.410 4.560 ;
        RECT 11.150 3.930 11.410 4.260 ;
        RECT 11.630 3.930 11.890 4.770 ;
        RECT 11.150 3.630 11.890 3.930 ;
        RECT 11.150 3.300 11.410 3.630 ;
        RECT 9.930 3.000 11.410 3.300 ;
        RECT 11.630 0.855 11.890 3.630 ;
        RECT 9.420 0.555 11.890 0.855 ;
      LAYER Metal3 ;
        RECT 0.000 4.520 12.000 4.720 ;
        RECT 0.000 2.840 12.000 3.040 ;
    END
  END CKN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 12.000 7.780 ;
        RECT 1.280 6.250 1.540 7.340 ;
        RECT 2.300 6.250 2.560 7.340 ;
        RECT 3.590 6.700 3.850 7.340 ;
        RECT 4.610 6.700 4.870 7.340 ;
        RECT 5.630 6.700 5.890 7.340 ;
        RECT 6.650 6.700 6.910 7.340 ;
        RECT 7.670 6.700 7.930 7.340 ;
        RECT 8.930 0.220 9.190 0.860 ;
        RECT 9.950 0.220 10.210 0.860 ;
        RECT 10.970 0.220 11.230 0.860 ;
        RECT 0.000 -0.220 12.000 0.220 ;
      LAYER Metal2 ;
        RECT 0.055 0.005 0.345 7.555 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.280 4.000 1.540 4.790 ;
        RECT 2.300 4.000 2.560 4.790 ;
        RECT 4.130 4.000 4.390 4.490 ;
        RECT 5.150 4.000 5.410 4.490 ;
        RECT 6.170 4.000 6.430 4.490 ;
        RECT 9.440 4.000 9.700 4.490 ;
        RECT 10.460 4.000 10.720 4.490 ;
        RECT 0.000 3.560 12.000 4.000 ;
        RECT 4.130 3.070 4.390 3.560 ;
        RECT 5.150 3.070 5.410 3.560 ;
        RECT 6.170 3.070 6.430 3.560 ;
        RECT 9.440 3.070 9.700 3.560 ;
        RECT 10.460 3.070 10.720 3.560 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 3.910 7.080 4.040 7.260 ;
        RECT 4.420 7.080 4.550 7.260 ;
        RECT 4.930 7.080 5.060 7.260 ;
        RECT 5.440 7.080 5.570 7.260 ;
        RECT 5.950 7.080 6.080 7.260 ;
        RECT 6.460 7.080 6.590 7.260 ;
        RECT 6.970 7.080 7.100 7.260 ;
        RECT 7.480 7.080 7.610 7.260 ;
        RECT 3.910 6.560 4.040 6.630 ;
        RECT 4.420 6.560 4.550 6.630 ;
        RECT 4.930 6.560 5.060 6.630 ;
        RECT 5.440 6.560 5.570 6.630 ;
        RECT 5.950 6.560 6.080 6.630 ;
        RECT 6.460 6.560 6.590 6.630 ;
        RECT 6.970 6.560 7.100 6.630 ;
        RECT 7.480 6.560 7.610 6.630 ;
        RECT 3.825 6.260 4.125 6.560 ;
        RECT 4.335 6.260 4.635 6.560 ;
        RECT 4.845 6.260 5.145 6.560 ;
        RECT 5.355 6.260 5.655 6.560 ;
        RECT 5.865 6.260 6.165 6.560 ;
        RECT 6.375 6.260 6.675 6.560 ;
        RECT 6.885 6.260 7.185 6.560 ;
        RECT 7.395 6.260 7.695 6.560 ;
        RECT 4.365 4.630 4.665 4.930 ;
        RECT 4.875 4.630 5.175 4.930 ;
        RECT 5.385 4.630 5.685 4.930 ;
        RECT 5.895 4.630 6.195 4.930 ;
        RECT 4.450 4.560 4.580 4.630 ;
        RECT 4.960 4.560 5.090 4.630 ;
        RECT 5.470 4.560 5.600 4.630 ;
        RECT 5.980 4.560 6.110 4.630 ;
        RECT 4.450 4.080 4.580 4.260 ;
        RECT 4.960 4.080 5.090 4.260 ;
        RECT 5.470 4.080 5.600 4.260 ;
        RECT 5.980 4.080 6.110 4.260 ;
        RECT 4.450 3.300 4.580 3.480 ;
        RECT 4.960 3.300 5.090 3.480 ;
        RECT 5.470 3.300 5.600 3.480 ;
        RECT 5.980 3.300 6.110 3.480 ;
        RECT 4.450 2.930 4.580 3.000 ;
        RECT 4.960 2.930 5.090 3.000 ;
        RECT 5.470 2.930 5.600 3.000 ;
        RECT 5.980 2.930 6.110 3.000 ;
        RECT 4.365 2.630 4.665 2.930 ;
        RECT 4.875 2.630 5.175 2.930 ;
        RECT 5.385 2.630 5.685 2.930 ;
        RECT 5.895 2.630 6.195 2.930 ;
      LAYER Metal1 ;
        RECT 1.790 6.820 2.050 7.010 ;
        RECT 1.770 6.520 2.070 6.820 ;
        RECT 1.790 6.250 2.050 6.520 ;
        RECT 3.720 6.330 7.800 6.490 ;
        RECT 4.405 5.625 4.565 6.330 ;
        RECT 4.340 5.415 4.630 5.625 ;
        RECT 3.470 4.860 3.730 5.000 ;
        RECT 1.790 4.670 2.050 4.790 ;
        RECT 3.470 4.700 6.300 4.860 ;
        RECT 1.770 4.370 2.070 4.670 ;
        RECT 1.790 4.330 2.050 4.370 ;
        RECT 3.470 2.700 6.300 2.860 ;
        RECT 3.470 2.560 3.730 2.700 ;
      LAYER Metal2 ;
        RECT 0.000 7.555 12.000 7.560 ;
        RECT 0.000 0.005 0.055 7.555 ;
        RECT 0.345 7.100 12.000 7.555 ;
        RECT 0.345 5.665 0.960 7.100 ;
        RECT 2.880 6.780 3.840 7.100 ;
        RECT 6.720 7.005 7.200 7.100 ;
        RECT 8.160 7.005 9.120 7.100 ;
      LAYER Metal2 ;
        RECT 1.770 6.480 3.220 6.780 ;
      LAYER Metal2 ;
        RECT 0.345 5.625 0.590 5.665 ;
        RECT 0.850 5.625 0.960 5.665 ;
        RECT 0.345 5.415 0.575 5.625 ;
        RECT 0.865 5.415 0.960 5.625 ;
        RECT 0.345 2.145 0.590 5.415 ;
        RECT 0.850 4.240 0.960 5.415 ;
        RECT 2.880 5.625 3.020 6.480 ;
      LAYER Metal2 ;
        RECT 3.020 5.625 3.220 6.480 ;
      LAYER Metal2 ;
        RECT 3.220 5.770 3.840 6.780 ;
        RECT 3.220 5.625 3.470 5.770 ;
      LAYER Metal2 ;
        RECT 3.470 5.625 4.630 5.770 ;
      LAYER Metal2 ;
        RECT 2.880 5.415 2.975 5.625 ;
      LAYER Metal2 ;
        RECT 2.975 5.415 4.630 5.625 ;
      LAYER Metal2 ;
        RECT 2.880 4.710 3.020 5.415 ;
      LAYER Metal2 ;
        RECT 3.020 4.710 3.220 5.415 ;
        RECT 1.770 4.410 3.220 4.710 ;
      LAYER Metal2 ;
        RECT 3.220 4.410 3.470 5.415 ;
      LAYER Metal2 ;
        RECT 3.470 5.270 4.630 5.415 ;
      LAYER Metal2 ;
        RECT 2.880 4.240 3.470 4.410 ;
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
        RECT 6.720 4.560 7.200 6.705 ;
        RECT 6.720 4.240 6.830 4.260 ;
        RECT 3.730 3.320 6.830 4.240 ;
        RECT 7.090 4.240 7.200 4.560 ;
        RECT 8.160 4.240 8.270 6.705 ;
        RECT 7.090 3.930 8.270 4.240 ;
        RECT 8.530 5.000 9.120 7.005 ;
        RECT 3.730 2.560 3.840 3.320 ;
        RECT 6.720 3.300 6.830 3.320 ;
        RECT 7.090 3.320 8.270 3.630 ;
        RECT 7.090 3.000 7.200 3.320 ;
        RECT 2.880 0.460 3.840 2.560 ;
        RECT 6.720 0.460 7.200 3.000 ;
        RECT 8.160 0.690 8.270 3.320 ;
        RECT 8.530 1.790 8.750 5.000 ;
        RECT 9.010 4.240 9.120 5.000 ;
        RECT 11.040 4.770 12.000 7.100 ;
        RECT 11.040 4.560 11.630 4.770 ;
        RECT 11.040 4.240 11.150 4.260 ;
        RECT 9.010 3.320 11.150 4.240 ;
        RECT 11.410 3.930 11.630 4.560 ;
        RECT 9.010 2.290 9.120 3.320 ;
        RECT 11.040 3.300 11.150 3.320 ;
        RECT 11.410 3.000 11.630 3.630 ;
        RECT 8.530 0.690 9.120 1.790 ;
        RECT 11.040 0.855 11.630 3.000 ;
        RECT 8.160 0.460 9.120 0.690 ;
        RECT 11.890 0.555 12.000 4.770 ;
        RECT 11.040 0.460 12.000 0.555 ;
        RECT 0.345 0.005 12.000 0.460 ;
        RECT 0.000 0.000 12.000 0.005 ;
      LAYER Metal3 ;
        RECT 0.000 7.100 12.000 7.560 ;
      LAYER Metal3 ;
        RECT 2.975 5.415 4.630 5.625 ;
      LAYER Metal3 ;
        RECT 0.000 3.320 12.000 4.240 ;
        RECT 0.000 0.000 12.000 0.460 ;
  END
END uctile_ckdrv_tiled_x2
END LIBRARY

