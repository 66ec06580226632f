# uctile_dff abstract, written by Magic's lef write from magic/views.tcl
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO uctile_dff
  CLASS BLOCK ;
  FOREIGN uctile_dff ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.200 BY 3.780 ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER GatPoly ;
        RECT 2.440 3.300 2.570 3.480 ;
        RECT 2.440 2.680 2.570 3.000 ;
        RECT 2.355 2.380 2.655 2.680 ;
        RECT 1.335 1.510 1.635 1.810 ;
        RECT 1.420 1.440 1.550 1.510 ;
        RECT 1.420 0.960 1.550 1.140 ;
      LAYER Metal1 ;
        RECT 1.595 2.610 1.885 2.635 ;
        RECT 1.595 2.450 2.635 2.610 ;
        RECT 1.595 2.425 1.885 2.450 ;
        RECT 1.125 1.555 1.630 1.765 ;
      LAYER Metal2 ;
        RECT 1.580 2.430 1.885 2.630 ;
        RECT 1.580 1.760 1.780 2.430 ;
        RECT 1.340 1.560 1.780 1.760 ;
    END
  END D
  PIN CK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER GatPoly ;
        RECT 4.030 2.285 4.160 2.465 ;
        RECT 4.600 2.285 4.730 2.465 ;
        RECT 4.030 1.990 4.160 2.135 ;
        RECT 4.600 1.990 4.730 2.135 ;
        RECT 4.000 1.860 4.730 1.990 ;
        RECT 4.000 1.365 4.130 1.860 ;
        RECT 4.570 1.365 4.700 1.860 ;
        RECT 4.000 0.990 4.130 1.215 ;
        RECT 4.570 1.035 4.700 1.215 ;
        RECT 3.915 0.690 4.215 0.990 ;
      LAYER Metal1 ;
        RECT 3.915 0.690 4.215 0.990 ;
      LAYER Metal2 ;
        RECT 3.875 0.580 4.255 0.960 ;
      LAYER Metal3 ;
        RECT 0.000 0.740 7.200 0.940 ;
    END
  END CK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    ANTENNADIFFAREA 0.204000 ;
    PORT
      LAYER GatPoly ;
        RECT 5.620 3.300 5.750 3.480 ;
        RECT 5.620 2.930 5.750 3.000 ;
        RECT 5.535 2.630 5.835 2.930 ;
        RECT 5.620 1.440 5.750 2.630 ;
        RECT 5.620 0.960 5.750 1.140 ;
      LAYER Metal1 ;
        RECT 6.815 3.045 7.105 3.360 ;
        RECT 5.555 2.705 6.020 2.860 ;
        RECT 5.555 2.700 6.085 2.705 ;
        RECT 5.795 2.495 6.085 2.700 ;
        RECT 6.815 1.185 7.105 1.500 ;
      LAYER Metal2 ;
        RECT 6.815 3.050 7.105 3.250 ;
        RECT 5.795 2.155 6.085 2.745 ;
        RECT 6.860 2.630 7.060 3.050 ;
        RECT 6.815 2.430 7.105 2.630 ;
        RECT 6.860 1.390 7.060 2.430 ;
        RECT 6.815 1.190 7.105 1.390 ;
      LAYER Metal3 ;
        RECT 5.795 2.430 7.105 2.630 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 7.200 4.000 ;
        RECT 1.100 3.070 1.360 3.560 ;
        RECT 1.610 3.070 1.870 3.560 ;
        RECT 3.650 3.070 3.910 3.560 ;
        RECT 4.250 2.130 4.510 3.560 ;
        RECT 6.320 3.070 6.580 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.100 0.220 1.360 1.370 ;
        RECT 4.220 1.210 4.555 1.370 ;
        RECT 4.395 0.220 4.555 1.210 ;
        RECT 6.320 0.220 6.580 1.370 ;
        RECT 0.000 -0.220 7.200 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.910 3.300 1.040 3.480 ;
        RECT 1.930 3.300 2.060 3.480 ;
        RECT 3.460 3.300 3.590 3.480 ;
        RECT 6.130 3.300 6.260 3.480 ;
        RECT 6.640 3.300 6.770 3.480 ;
        RECT 0.910 2.680 1.040 3.000 ;
        RECT 0.825 2.380 1.125 2.680 ;
        RECT 0.910 1.440 1.040 2.380 ;
        RECT 1.930 1.810 2.060 3.000 ;
        RECT 3.460 2.750 3.590 3.000 ;
        RECT 3.460 2.450 3.810 2.750 ;
        RECT 2.355 1.850 2.655 2.150 ;
        RECT 1.845 1.510 2.145 1.810 ;
        RECT 1.930 1.440 2.060 1.510 ;
        RECT 2.440 1.440 2.570 1.850 ;
        RECT 3.460 1.440 3.590 2.450 ;
        RECT 6.130 2.270 6.260 3.000 ;
        RECT 6.640 2.930 6.770 3.000 ;
        RECT 6.555 2.630 6.855 2.930 ;
        RECT 6.045 1.970 6.345 2.270 ;
        RECT 5.025 1.510 5.325 1.810 ;
        RECT 5.110 1.440 5.240 1.510 ;
        RECT 6.130 1.440 6.260 1.970 ;
        RECT 6.640 1.440 6.770 2.630 ;
        RECT 0.910 0.960 1.040 1.140 ;
        RECT 1.930 0.960 2.060 1.140 ;
        RECT 2.440 0.960 2.570 1.140 ;
        RECT 3.460 0.960 3.590 1.140 ;
        RECT 5.110 0.960 5.240 1.140 ;
        RECT 6.130 0.960 6.260 1.140 ;
        RECT 6.640 0.960 6.770 1.140 ;
      LAYER Metal1 ;
        RECT 0.575 3.045 0.865 3.360 ;
        RECT 2.105 3.045 2.395 3.360 ;
        RECT 2.615 3.045 2.905 3.360 ;
        RECT 4.820 3.255 5.080 3.280 ;
        RECT 3.140 3.070 3.400 3.230 ;
        RECT 1.125 2.610 1.335 2.675 ;
        RECT 0.845 2.450 1.335 2.610 ;
        RECT 1.125 2.385 1.335 2.450 ;
        RECT 0.575 2.200 0.865 2.225 ;
        RECT 3.190 2.200 3.350 3.070 ;
        RECT 4.805 3.045 5.095 3.255 ;
        RECT 5.285 3.045 5.575 3.360 ;
        RECT 5.795 3.045 6.085 3.360 ;
        RECT 3.635 2.680 3.925 2.810 ;
        RECT 3.530 2.520 3.925 2.680 ;
        RECT 3.635 2.495 3.925 2.520 ;
        RECT 3.680 2.225 3.940 2.290 ;
        RECT 3.665 2.200 3.955 2.225 ;
        RECT 0.575 2.080 2.585 2.200 ;
        RECT 0.575 2.040 2.635 2.080 ;
        RECT 0.575 2.015 0.865 2.040 ;
        RECT 2.375 1.920 2.635 2.040 ;
        RECT 3.190 2.040 3.955 2.200 ;
        RECT 4.820 2.080 5.080 3.045 ;
        RECT 6.305 2.860 6.595 2.885 ;
        RECT 6.305 2.700 6.835 2.860 ;
        RECT 6.305 2.675 6.595 2.700 ;
        RECT 5.325 2.155 5.535 2.445 ;
        RECT 5.795 2.200 6.085 2.265 ;
        RECT 3.190 1.740 3.350 2.040 ;
        RECT 3.665 2.015 3.955 2.040 ;
        RECT 5.350 1.740 5.510 2.155 ;
        RECT 1.865 1.580 3.350 1.740 ;
        RECT 5.045 1.580 5.510 1.740 ;
        RECT 5.795 2.040 6.325 2.200 ;
        RECT 5.795 1.695 6.085 2.040 ;
        RECT 0.575 1.185 0.865 1.500 ;
        RECT 1.590 1.070 1.890 1.370 ;
        RECT 2.105 1.080 2.395 1.395 ;
        RECT 2.615 1.080 2.905 1.395 ;
        RECT 3.190 1.370 3.350 1.580 ;
        RECT 3.140 1.210 3.400 1.370 ;
        RECT 3.635 1.185 3.925 1.500 ;
        RECT 4.770 1.070 5.070 1.370 ;
        RECT 5.285 1.080 5.575 1.395 ;
        RECT 5.790 1.070 6.090 1.370 ;
      LAYER Metal2 ;
        RECT 0.000 3.320 7.200 3.780 ;
      LAYER Metal2 ;
        RECT 0.575 3.050 0.865 3.250 ;
        RECT 0.620 2.630 0.820 3.050 ;
        RECT 2.150 3.040 2.350 3.295 ;
        RECT 2.615 3.050 5.575 3.250 ;
        RECT 5.795 3.050 6.550 3.250 ;
        RECT 1.130 2.840 2.350 3.040 ;
        RECT 0.575 2.430 0.865 2.630 ;
        RECT 0.620 2.220 0.820 2.430 ;
        RECT 1.130 2.385 1.330 2.840 ;
        RECT 2.150 2.630 2.350 2.840 ;
        RECT 3.635 2.630 3.925 2.700 ;
        RECT 2.150 2.500 3.925 2.630 ;
        RECT 2.150 2.430 3.880 2.500 ;
        RECT 0.575 2.020 0.865 2.220 ;
        RECT 0.620 1.390 0.820 2.020 ;
        RECT 2.150 1.390 2.350 2.430 ;
        RECT 3.665 2.020 5.050 2.220 ;
        RECT 5.285 2.155 5.575 2.675 ;
        RECT 4.850 1.940 5.050 2.020 ;
        RECT 4.850 1.740 6.085 1.940 ;
        RECT 6.350 1.390 6.550 3.050 ;
        RECT 0.575 1.190 0.865 1.390 ;
        RECT 2.105 1.190 2.395 1.390 ;
        RECT 2.615 1.190 3.925 1.390 ;
        RECT 5.285 1.190 6.550 1.390 ;
      LAYER Metal2 ;
        RECT 0.000 0.000 7.200 0.460 ;
      LAYER Metal3 ;
        RECT 0.000 3.320 7.200 3.780 ;
      LAYER Metal3 ;
        RECT 5.330 2.630 5.530 2.675 ;
        RECT 0.575 2.430 5.530 2.630 ;
        RECT 5.330 2.385 5.530 2.430 ;
      LAYER Metal3 ;
        RECT 0.000 0.000 7.200 0.460 ;
  END
END uctile_dff
END LIBRARY

