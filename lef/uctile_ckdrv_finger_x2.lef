# uctile_ckdrv_finger_x2 abstract, written by Magic's lef write from magic/views.tcl
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO uctile_ckdrv_finger_x2
  CLASS BLOCK ;
  FOREIGN uctile_ckdrv_finger_x2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.120 BY 7.560 ;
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
        RECT 1.600 4.080 1.730 4.260 ;
        RECT 2.110 4.080 2.240 4.260 ;
        RECT 7.360 3.300 7.490 3.480 ;
        RECT 7.870 3.300 8.000 3.480 ;
        RECT 7.360 2.630 7.490 2.700 ;
        RECT 7.870 2.630 8.000 2.700 ;
        RECT 7.275 2.330 7.575 2.630 ;
        RECT 7.785 2.330 8.085 2.630 ;
        RECT 7.275 1.450 7.575 1.750 ;
        RECT 7.785 1.450 8.085 1.750 ;
        RECT 7.360 1.380 7.490 1.450 ;
        RECT 7.870 1.380 8.000 1.450 ;
        RECT 7.360 0.300 7.490 0.480 ;
        RECT 7.870 0.300 8.000 0.480 ;
      LAYER Metal1 ;
        RECT 1.410 5.880 2.430 6.040 ;
        RECT 2.095 5.625 2.255 5.880 ;
        RECT 2.030 5.415 2.320 5.625 ;
        RECT 2.095 5.160 2.255 5.415 ;
        RECT 1.410 5.000 2.430 5.160 ;
        RECT 7.170 2.400 8.190 2.560 ;
        RECT 7.855 2.145 8.015 2.400 ;
        RECT 7.790 1.935 8.080 2.145 ;
        RECT 7.855 1.680 8.015 1.935 ;
        RECT 7.170 1.520 8.190 1.680 ;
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
    ANTENNADIFFAREA 1.140000 ;
    PORT
      LAYER Metal1 ;
        RECT 4.160 6.820 4.420 7.010 ;
        RECT 5.180 6.820 5.440 7.010 ;
        RECT 4.140 6.520 4.440 6.820 ;
        RECT 5.160 6.520 5.460 6.820 ;
        RECT 4.160 6.250 4.420 6.520 ;
        RECT 5.180 6.250 5.440 6.520 ;
        RECT 4.160 4.670 4.420 4.790 ;
        RECT 5.180 4.670 5.440 4.790 ;
        RECT 4.140 4.370 4.440 4.670 ;
        RECT 5.160 4.370 5.460 4.670 ;
        RECT 4.160 4.330 4.420 4.370 ;
        RECT 5.180 4.330 5.440 4.370 ;
      LAYER Metal2 ;
        RECT 6.350 6.780 6.610 6.870 ;
        RECT 4.140 6.480 6.610 6.780 ;
        RECT 6.350 4.710 6.610 6.480 ;
        RECT 4.140 4.410 6.610 4.710 ;
        RECT 6.350 0.690 6.610 4.410 ;
      LAYER Metal3 ;
        RECT 0.000 6.620 9.120 6.820 ;
        RECT 0.000 0.740 9.120 0.940 ;
    END
  END CKP
  PIN CKN
    DIRECTION OUTPUT ;
    USE CLOCK ;
    ANTENNADIFFAREA 0.570000 ;
    PORT
      LAYER Metal1 ;
        RECT 7.550 3.190 7.810 3.230 ;
        RECT 7.530 2.890 7.830 3.190 ;
        RECT 7.550 2.770 7.810 2.890 ;
        RECT 7.550 1.040 7.810 1.310 ;
        RECT 7.530 0.740 7.830 1.040 ;
        RECT 7.550 0.550 7.810 0.740 ;
      LAYER Metal2 ;
        RECT 8.750 3.150 9.010 4.770 ;
        RECT 7.530 2.850 9.010 3.150 ;
        RECT 8.750 1.080 9.010 2.850 ;
        RECT 7.530 0.780 9.010 1.080 ;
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
        RECT 1.280 6.250 1.540 7.340 ;
        RECT 2.300 6.250 2.560 7.340 ;
        RECT 3.650 6.250 3.910 7.340 ;
        RECT 4.670 6.250 4.930 7.340 ;
        RECT 5.690 6.250 5.950 7.340 ;
        RECT 7.040 0.220 7.300 1.310 ;
        RECT 8.060 0.220 8.320 1.310 ;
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
        RECT 1.280 4.000 1.540 4.790 ;
        RECT 2.300 4.000 2.560 4.790 ;
        RECT 3.650 4.000 3.910 4.790 ;
        RECT 4.670 4.000 4.930 4.790 ;
        RECT 5.690 4.000 5.950 4.790 ;
        RECT 0.000 3.560 9.120 4.000 ;
        RECT 7.040 2.770 7.300 3.560 ;
        RECT 8.060 2.770 8.320 3.560 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 3.970 7.080 4.100 7.260 ;
        RECT 4.480 7.080 4.610 7.260 ;
        RECT 4.990 7.080 5.120 7.260 ;
        RECT 5.500 7.080 5.630 7.260 ;
        RECT 3.970 6.110 4.100 6.180 ;
        RECT 4.480 6.110 4.610 6.180 ;
        RECT 4.990 6.110 5.120 6.180 ;
        RECT 5.500 6.110 5.630 6.180 ;
        RECT 3.885 5.810 4.185 6.110 ;
        RECT 4.395 5.810 4.695 6.110 ;
        RECT 4.905 5.810 5.205 6.110 ;
        RECT 5.415 5.810 5.715 6.110 ;
        RECT 3.885 4.930 4.185 5.230 ;
        RECT 4.395 4.930 4.695 5.230 ;
        RECT 4.905 4.930 5.205 5.230 ;
        RECT 5.415 4.930 5.715 5.230 ;
        RECT 3.970 4.860 4.100 4.930 ;
        RECT 4.480 4.860 4.610 4.930 ;
        RECT 4.990 4.860 5.120 4.930 ;
        RECT 5.500 4.860 5.630 4.930 ;
        RECT 3.970 4.080 4.100 4.260 ;
        RECT 4.480 4.080 4.610 4.260 ;
        RECT 4.990 4.080 5.120 4.260 ;
        RECT 5.500 4.080 5.630 4.260 ;
      LAYER Metal1 ;
        RECT 1.790 6.820 2.050 7.010 ;
        RECT 1.770 6.520 2.070 6.820 ;
        RECT 1.790 6.250 2.050 6.520 ;
        RECT 3.780 5.880 5.820 6.040 ;
        RECT 4.465 5.625 4.625 5.880 ;
        RECT 4.400 5.415 4.690 5.625 ;
        RECT 4.465 5.160 4.625 5.415 ;
        RECT 3.780 5.000 5.820 5.160 ;
        RECT 1.790 4.670 2.050 4.790 ;
        RECT 1.770 4.370 2.070 4.670 ;
        RECT 1.790 4.330 2.050 4.370 ;
      LAYER Metal2 ;
        RECT 0.000 7.555 9.120 7.560 ;
        RECT 0.000 0.005 0.055 7.555 ;
        RECT 0.345 7.100 9.120 7.555 ;
        RECT 0.345 5.665 0.960 7.100 ;
        RECT 2.880 6.780 3.360 7.100 ;
        RECT 6.240 6.870 6.720 7.100 ;
        RECT 6.240 6.780 6.350 6.870 ;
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
        RECT 3.220 5.625 3.360 6.780 ;
      LAYER Metal2 ;
        RECT 4.400 5.625 4.690 5.770 ;
      LAYER Metal2 ;
        RECT 2.880 5.415 2.975 5.625 ;
      LAYER Metal2 ;
        RECT 2.975 5.415 4.690 5.625 ;
      LAYER Metal2 ;
        RECT 2.880 4.710 3.020 5.415 ;
      LAYER Metal2 ;
        RECT 3.020 4.710 3.220 5.415 ;
        RECT 1.770 4.410 3.220 4.710 ;
      LAYER Metal2 ;
        RECT 3.220 4.410 3.360 5.415 ;
      LAYER Metal2 ;
        RECT 4.400 5.270 4.690 5.415 ;
      LAYER Metal2 ;
        RECT 6.240 4.710 6.350 6.480 ;
        RECT 2.880 4.240 3.360 4.410 ;
        RECT 6.240 4.240 6.350 4.410 ;
        RECT 0.850 3.320 6.350 4.240 ;
        RECT 0.850 2.145 0.960 3.320 ;
        RECT 0.345 1.935 0.575 2.145 ;
        RECT 0.865 1.935 0.960 2.145 ;
        RECT 0.345 1.895 0.590 1.935 ;
        RECT 0.850 1.895 0.960 1.935 ;
        RECT 0.345 0.460 0.960 1.895 ;
        RECT 2.880 0.460 3.360 3.320 ;
        RECT 6.240 0.690 6.350 3.320 ;
        RECT 6.610 4.240 6.720 6.870 ;
        RECT 8.640 4.770 9.120 7.100 ;
        RECT 8.640 4.240 8.750 4.770 ;
        RECT 6.610 3.320 8.750 4.240 ;
        RECT 6.610 0.690 6.720 3.320 ;
        RECT 8.640 3.150 8.750 3.320 ;
        RECT 8.640 1.080 8.750 2.850 ;
        RECT 9.010 0.780 9.120 4.770 ;
        RECT 6.240 0.460 6.720 0.690 ;
        RECT 8.640 0.460 9.120 0.780 ;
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
END uctile_ckdrv_finger_x2
END LIBRARY

