# written by `nemora lef cosine` from build/gds/nemora_cosine.gds; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nemora_cosine
  CLASS BLOCK ;
  FOREIGN nemora_cosine 0.000 0.000 ;
  ORIGIN 0.030 0.030 ;
  SIZE 39.820 BY 23.650 ;
  SYMMETRY X Y ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 2.650 15.370 37.110 15.570 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0.750 0.550 39.010 0.750 ;
    END
  END vss
  PIN in_p
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.530 5.270 15.390 5.470 ;
    END
  END in_p
  PIN in_n
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 23.650 5.270 32.510 5.470 ;
    END
  END in_n
  PIN vc
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 24.620 3.350 30.740 3.550 ;
    END
  END vc
  PIN vdc
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.805 20.780 28.605 20.980 ;
    END
  END vdc
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.985 2.910 17.065 3.110 ;
    END
  END ibias
  PIN iout
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.450 7.690 20.030 7.890 ;
    END
  END iout
  OBS
    LAYER Metal1 ;
      RECT 0.770 0.000 1.030 0.020 ;
      RECT 38.730 0.000 38.990 0.020 ;
      RECT 0.020 0.020 39.740 0.280 ;
      RECT 0.020 0.280 0.280 1.900 ;
      RECT 0.770 0.280 1.030 0.800 ;
      RECT 38.730 0.280 38.990 0.800 ;
      RECT 39.480 0.280 39.740 23.570 ;
      RECT 2.270 0.940 2.530 1.980 ;
      RECT 21.210 0.940 21.470 1.980 ;
      RECT 27.550 0.940 27.810 1.980 ;
      RECT 33.370 1.380 33.630 1.980 ;
      RECT 0.970 1.880 1.130 2.380 ;
      RECT 1.800 1.880 1.960 2.640 ;
      RECT 11.790 1.880 11.950 2.180 ;
      RECT 21.780 1.880 21.940 2.180 ;
      RECT 33.940 1.880 34.100 2.380 ;
      RECT 34.770 1.880 34.930 1.900 ;
      RECT 11.700 1.885 11.790 2.175 ;
      RECT 11.950 1.885 12.040 2.175 ;
      RECT 21.690 1.885 21.780 2.175 ;
      RECT 21.940 1.885 22.030 2.175 ;
      RECT 0.020 1.900 0.970 2.160 ;
      RECT 34.770 1.900 39.480 2.160 ;
      RECT 2.320 1.980 2.480 2.180 ;
      RECT 21.260 1.980 21.420 2.180 ;
      RECT 27.600 1.980 27.760 2.180 ;
      RECT 33.420 1.980 33.580 2.180 ;
      RECT 0.020 2.160 0.280 3.820 ;
      RECT 34.770 2.160 34.930 2.640 ;
      RECT 0.970 2.380 1.800 2.640 ;
      RECT 2.590 2.380 11.680 2.640 ;
      RECT 12.060 2.380 21.150 2.640 ;
      RECT 22.050 2.380 27.490 2.640 ;
      RECT 27.870 2.380 33.310 2.640 ;
      RECT 33.940 2.380 34.770 2.640 ;
      RECT 7.005 2.640 7.265 3.160 ;
      RECT 16.475 2.640 16.735 3.160 ;
      RECT 24.640 2.640 24.900 3.600 ;
      RECT 30.460 2.640 30.720 3.600 ;
      RECT 36.510 2.860 36.770 3.900 ;
      RECT 0.970 3.800 1.130 4.300 ;
      RECT 1.800 3.800 1.960 4.560 ;
      RECT 2.320 3.800 2.480 4.100 ;
      RECT 10.760 3.800 11.160 4.100 ;
      RECT 19.440 3.800 19.600 4.100 ;
      RECT 27.880 3.800 28.280 4.100 ;
      RECT 37.080 3.800 37.240 4.300 ;
      RECT 37.910 3.800 38.070 3.820 ;
      RECT 2.230 3.805 2.320 4.095 ;
      RECT 2.480 3.805 2.570 4.095 ;
      RECT 19.350 3.805 19.440 4.095 ;
      RECT 19.600 3.805 19.690 4.095 ;
      RECT 0.020 3.820 0.970 4.080 ;
      RECT 37.910 3.820 39.480 4.080 ;
      RECT 36.560 3.900 36.720 4.100 ;
      RECT 0.020 4.080 0.280 5.740 ;
      RECT 37.910 4.080 38.070 4.560 ;
      RECT 0.970 4.300 1.800 4.560 ;
      RECT 2.590 4.300 10.770 4.560 ;
      RECT 11.150 4.300 19.330 4.560 ;
      RECT 19.710 4.300 27.890 4.560 ;
      RECT 28.270 4.300 36.450 4.560 ;
      RECT 37.080 4.300 37.910 4.560 ;
      RECT 6.550 4.560 6.810 5.520 ;
      RECT 15.110 4.560 15.370 5.520 ;
      RECT 23.670 4.560 23.930 5.520 ;
      RECT 32.230 4.560 32.490 5.520 ;
      RECT 2.270 4.780 2.530 5.820 ;
      RECT 0.970 5.720 1.130 6.220 ;
      RECT 1.800 5.720 1.960 6.480 ;
      RECT 11.790 5.720 11.950 6.020 ;
      RECT 21.260 5.720 21.420 5.725 ;
      RECT 21.780 5.720 21.940 6.220 ;
      RECT 22.610 5.720 22.770 5.740 ;
      RECT 11.700 5.725 11.790 6.015 ;
      RECT 11.950 5.725 12.040 6.015 ;
      RECT 21.170 5.725 21.510 6.015 ;
      RECT 0.020 5.740 0.970 6.000 ;
      RECT 22.610 5.740 39.480 6.000 ;
      RECT 2.320 5.820 2.480 6.020 ;
      RECT 0.020 6.000 0.280 7.850 ;
      RECT 22.610 6.000 22.770 6.480 ;
      RECT 21.260 6.015 21.420 6.480 ;
      RECT 0.970 6.220 1.800 6.480 ;
      RECT 2.590 6.220 11.680 6.480 ;
      RECT 12.060 6.220 21.260 6.480 ;
      RECT 21.780 6.220 22.610 6.480 ;
      RECT 7.005 6.480 7.265 7.000 ;
      RECT 0.970 7.200 1.130 8.960 ;
      RECT 1.800 7.200 1.960 8.960 ;
      RECT 2.320 7.200 2.480 7.205 ;
      RECT 6.720 7.200 6.880 8.085 ;
      RECT 11.000 7.200 11.400 8.760 ;
      RECT 15.520 7.200 15.680 7.645 ;
      RECT 19.800 7.200 20.200 8.760 ;
      RECT 24.320 7.200 24.480 8.085 ;
      RECT 28.720 7.200 28.880 7.205 ;
      RECT 29.240 7.200 29.400 8.960 ;
      RECT 30.070 7.200 30.230 7.850 ;
      RECT 2.230 7.205 2.570 7.495 ;
      RECT 28.630 7.205 28.970 7.495 ;
      RECT 2.320 7.495 2.480 9.220 ;
      RECT 28.720 7.495 28.880 9.220 ;
      RECT 15.430 7.645 15.770 7.935 ;
      RECT 0.020 7.850 0.970 8.110 ;
      RECT 30.070 7.850 39.480 8.110 ;
      RECT 15.520 7.935 15.680 8.760 ;
      RECT 6.630 8.085 6.970 8.375 ;
      RECT 24.230 8.085 24.570 8.375 ;
      RECT 0.020 8.110 0.280 11.030 ;
      RECT 30.070 8.110 30.230 9.220 ;
      RECT 6.720 8.375 6.880 8.760 ;
      RECT 24.320 8.375 24.480 8.760 ;
      RECT 0.970 8.960 1.960 9.220 ;
      RECT 2.480 8.960 6.610 9.220 ;
      RECT 6.990 8.960 11.010 9.220 ;
      RECT 11.390 8.960 15.410 9.220 ;
      RECT 15.790 8.960 19.810 9.220 ;
      RECT 20.190 8.960 24.210 9.220 ;
      RECT 24.590 8.960 28.720 9.220 ;
      RECT 29.240 8.960 30.070 9.220 ;
      RECT 8.870 9.220 9.130 9.740 ;
      RECT 13.270 9.220 13.530 10.180 ;
      RECT 17.670 9.220 17.930 9.740 ;
      RECT 22.070 9.220 22.330 10.180 ;
      RECT 28.670 9.440 28.930 10.480 ;
      RECT 0.970 10.380 1.130 12.140 ;
      RECT 1.800 10.380 1.960 12.140 ;
      RECT 2.320 10.380 2.480 10.385 ;
      RECT 6.720 10.380 6.880 11.265 ;
      RECT 11.000 10.380 11.400 11.940 ;
      RECT 15.520 10.380 15.680 10.825 ;
      RECT 19.800 10.380 20.200 11.940 ;
      RECT 24.320 10.380 24.480 11.265 ;
      RECT 29.240 10.380 29.400 12.140 ;
      RECT 30.070 10.380 30.230 11.030 ;
      RECT 2.230 10.385 2.570 10.675 ;
      RECT 28.720 10.480 28.880 12.400 ;
      RECT 2.320 10.675 2.480 12.400 ;
      RECT 15.430 10.825 15.770 11.115 ;
      RECT 0.020 11.030 0.970 11.290 ;
      RECT 30.070 11.030 39.480 11.290 ;
      RECT 15.520 11.115 15.680 11.940 ;
      RECT 6.630 11.265 6.970 11.555 ;
      RECT 24.230 11.265 24.570 11.555 ;
      RECT 0.020 11.290 0.280 23.310 ;
      RECT 30.070 11.290 30.230 12.400 ;
      RECT 6.720 11.555 6.880 11.940 ;
      RECT 24.320 11.555 24.480 11.940 ;
      RECT 0.970 12.140 1.960 12.400 ;
      RECT 2.480 12.140 6.610 12.400 ;
      RECT 6.990 12.140 11.010 12.400 ;
      RECT 11.390 12.140 15.410 12.400 ;
      RECT 15.790 12.140 19.810 12.400 ;
      RECT 20.190 12.140 24.210 12.400 ;
      RECT 24.590 12.140 28.720 12.400 ;
      RECT 29.240 12.140 30.070 12.400 ;
      RECT 8.870 12.400 9.130 12.920 ;
      RECT 13.270 12.400 13.530 13.360 ;
      RECT 17.670 12.400 17.930 12.920 ;
      RECT 22.070 12.400 22.330 13.360 ;
      RECT 1.370 13.560 1.530 16.200 ;
      RECT 2.200 13.560 2.360 16.200 ;
      RECT 2.360 13.560 2.970 16.000 ;
      RECT 4.100 13.560 4.260 13.565 ;
      RECT 5.480 13.560 5.640 15.325 ;
      RECT 6.860 13.560 7.020 16.000 ;
      RECT 8.240 13.560 8.400 15.325 ;
      RECT 9.620 13.560 9.780 14.005 ;
      RECT 11.000 13.560 11.160 15.325 ;
      RECT 12.380 13.560 12.540 14.005 ;
      RECT 13.760 13.560 13.920 15.325 ;
      RECT 14.280 13.560 14.440 14.445 ;
      RECT 15.540 13.560 15.940 16.000 ;
      RECT 17.040 13.560 17.200 15.325 ;
      RECT 18.300 13.560 18.700 16.000 ;
      RECT 19.800 13.560 19.960 16.000 ;
      RECT 21.060 13.560 21.460 16.000 ;
      RECT 22.560 13.560 22.720 15.325 ;
      RECT 23.820 13.560 24.220 16.000 ;
      RECT 25.320 13.560 25.480 14.445 ;
      RECT 25.840 13.560 26.000 15.325 ;
      RECT 27.220 13.560 27.380 14.005 ;
      RECT 28.600 13.560 28.760 15.325 ;
      RECT 29.980 13.560 30.140 14.005 ;
      RECT 31.360 13.560 31.520 15.325 ;
      RECT 32.740 13.560 32.900 14.885 ;
      RECT 34.120 13.560 34.280 15.325 ;
      RECT 35.500 13.560 35.660 14.885 ;
      RECT 36.790 13.560 37.400 16.000 ;
      RECT 37.400 13.560 37.560 16.200 ;
      RECT 38.230 13.560 38.390 16.200 ;
      RECT 4.010 13.565 4.350 13.855 ;
      RECT 6.770 13.565 6.860 13.855 ;
      RECT 7.020 13.565 7.110 13.855 ;
      RECT 19.710 13.565 19.800 13.855 ;
      RECT 19.960 13.565 20.050 13.855 ;
      RECT 4.100 13.855 4.260 16.200 ;
      RECT 9.530 14.005 9.870 14.295 ;
      RECT 12.290 14.005 12.630 14.295 ;
      RECT 27.130 14.005 27.470 14.295 ;
      RECT 29.890 14.005 30.230 14.295 ;
      RECT 9.620 14.295 9.780 16.200 ;
      RECT 12.380 14.295 12.540 16.000 ;
      RECT 27.220 14.295 27.380 16.200 ;
      RECT 29.980 14.295 30.140 16.000 ;
      RECT 14.190 14.445 14.530 14.735 ;
      RECT 25.230 14.445 25.570 14.735 ;
      RECT 14.280 14.735 14.440 16.000 ;
      RECT 25.320 14.735 25.480 16.000 ;
      RECT 32.650 14.885 32.990 15.175 ;
      RECT 35.410 14.885 35.750 15.175 ;
      RECT 32.740 15.175 32.900 16.200 ;
      RECT 35.500 15.175 35.660 16.000 ;
      RECT 5.390 15.325 5.730 15.615 ;
      RECT 8.150 15.325 8.490 15.615 ;
      RECT 10.910 15.325 11.250 15.615 ;
      RECT 13.670 15.325 14.010 15.615 ;
      RECT 16.950 15.325 17.290 15.615 ;
      RECT 22.470 15.325 22.810 15.615 ;
      RECT 25.750 15.325 26.090 15.615 ;
      RECT 28.510 15.325 28.850 15.615 ;
      RECT 31.270 15.325 31.610 15.615 ;
      RECT 34.030 15.325 34.370 15.615 ;
      RECT 5.480 15.615 5.640 16.000 ;
      RECT 8.240 15.615 8.400 16.000 ;
      RECT 11.000 15.615 11.160 16.000 ;
      RECT 13.760 15.615 13.920 16.000 ;
      RECT 17.040 15.615 17.200 16.000 ;
      RECT 22.560 15.615 22.720 16.000 ;
      RECT 25.840 15.615 26.000 16.000 ;
      RECT 28.600 15.615 28.760 16.000 ;
      RECT 31.360 15.615 31.520 16.000 ;
      RECT 34.120 15.615 34.280 16.000 ;
      RECT 1.370 16.200 2.360 16.460 ;
      RECT 2.990 16.200 8.130 16.460 ;
      RECT 8.510 16.200 13.650 16.460 ;
      RECT 14.550 16.200 15.550 16.460 ;
      RECT 15.930 16.200 16.930 16.460 ;
      RECT 17.310 16.200 18.310 16.460 ;
      RECT 18.690 16.200 19.690 16.460 ;
      RECT 20.070 16.200 21.070 16.460 ;
      RECT 21.450 16.200 22.450 16.460 ;
      RECT 22.830 16.200 23.830 16.460 ;
      RECT 24.210 16.200 25.210 16.460 ;
      RECT 26.110 16.200 31.250 16.460 ;
      RECT 31.630 16.200 36.770 16.460 ;
      RECT 37.400 16.200 38.390 16.460 ;
      RECT 14.920 16.460 15.180 18.300 ;
      RECT 16.300 16.460 16.560 18.740 ;
      RECT 17.990 16.460 18.250 18.740 ;
      RECT 19.060 16.460 19.320 18.300 ;
      RECT 20.440 16.460 20.700 18.740 ;
      RECT 21.820 16.460 22.080 18.300 ;
      RECT 23.200 16.460 23.460 18.300 ;
      RECT 24.550 16.460 24.810 18.740 ;
      RECT 2.670 16.680 2.930 19.380 ;
      RECT 10.110 16.680 10.370 19.480 ;
      RECT 17.550 16.680 17.810 19.480 ;
      RECT 24.990 16.680 25.250 19.480 ;
      RECT 29.450 16.680 29.710 19.480 ;
      RECT 32.210 16.680 32.470 19.480 ;
      RECT 34.970 16.680 35.230 19.480 ;
      RECT 37.700 16.680 37.960 19.480 ;
      RECT 28.930 17.120 29.190 19.480 ;
      RECT 13.830 17.560 14.090 19.480 ;
      RECT 27.220 17.560 27.480 19.480 ;
      RECT 36.350 18.880 36.610 19.480 ;
      RECT 1.370 19.380 1.530 20.230 ;
      RECT 2.200 19.380 2.360 20.230 ;
      RECT 2.360 19.380 2.970 20.030 ;
      RECT 4.460 19.380 4.860 20.030 ;
      RECT 6.440 19.380 6.600 19.385 ;
      RECT 8.180 19.380 8.580 20.030 ;
      RECT 11.900 19.380 12.300 20.030 ;
      RECT 15.620 19.380 16.020 20.030 ;
      RECT 19.340 19.380 19.740 20.030 ;
      RECT 21.320 19.380 21.480 19.385 ;
      RECT 23.060 19.380 23.460 20.030 ;
      RECT 25.560 19.380 25.720 19.385 ;
      RECT 30.880 19.380 31.040 19.385 ;
      RECT 33.640 19.380 33.800 19.680 ;
      RECT 36.920 19.380 37.080 19.880 ;
      RECT 6.350 19.385 6.690 19.675 ;
      RECT 21.230 19.385 21.570 19.675 ;
      RECT 25.470 19.385 25.810 19.675 ;
      RECT 30.790 19.385 31.130 19.675 ;
      RECT 33.550 19.385 33.640 19.675 ;
      RECT 33.800 19.385 33.890 19.675 ;
      RECT 10.160 19.480 10.320 20.030 ;
      RECT 13.880 19.480 14.040 20.030 ;
      RECT 17.600 19.480 17.760 20.030 ;
      RECT 25.040 19.480 25.200 20.030 ;
      RECT 27.270 19.480 27.430 20.050 ;
      RECT 28.980 19.480 29.140 20.050 ;
      RECT 29.500 19.480 29.660 19.680 ;
      RECT 32.260 19.480 32.420 19.680 ;
      RECT 35.020 19.480 35.180 19.680 ;
      RECT 36.400 19.480 36.560 19.680 ;
      RECT 37.750 19.480 37.910 20.140 ;
      RECT 6.440 19.675 6.600 20.030 ;
      RECT 21.320 19.675 21.480 20.030 ;
      RECT 25.560 19.675 25.720 20.050 ;
      RECT 30.880 19.675 31.040 19.880 ;
      RECT 29.770 19.880 34.910 20.140 ;
      RECT 35.290 19.880 36.290 20.140 ;
      RECT 36.920 19.880 37.750 20.140 ;
      RECT 35.660 20.140 35.920 21.030 ;
      RECT 1.370 20.230 2.360 20.490 ;
      RECT 2.990 20.230 4.470 20.490 ;
      RECT 4.850 20.230 6.330 20.490 ;
      RECT 6.710 20.230 8.190 20.490 ;
      RECT 8.570 20.230 10.050 20.490 ;
      RECT 10.430 20.230 11.910 20.490 ;
      RECT 12.290 20.230 13.770 20.490 ;
      RECT 14.150 20.230 15.630 20.490 ;
      RECT 16.010 20.230 17.490 20.490 ;
      RECT 17.870 20.230 19.350 20.490 ;
      RECT 19.730 20.230 21.210 20.490 ;
      RECT 21.590 20.230 23.070 20.490 ;
      RECT 23.450 20.230 24.930 20.490 ;
      RECT 25.830 20.250 27.160 20.510 ;
      RECT 27.540 20.250 28.870 20.510 ;
      RECT 3.600 20.490 3.860 21.030 ;
      RECT 5.460 20.490 5.720 21.470 ;
      RECT 7.320 20.490 7.580 21.030 ;
      RECT 9.180 20.490 9.440 21.470 ;
      RECT 11.040 20.490 11.300 21.030 ;
      RECT 12.900 20.490 13.160 21.470 ;
      RECT 14.760 20.490 15.020 21.030 ;
      RECT 16.620 20.490 16.880 21.470 ;
      RECT 18.480 20.490 18.740 21.470 ;
      RECT 20.340 20.490 20.600 21.030 ;
      RECT 22.200 20.490 22.460 21.470 ;
      RECT 24.060 20.490 24.320 21.030 ;
      RECT 26.365 20.510 26.625 21.030 ;
      RECT 28.075 20.510 28.335 21.030 ;
      RECT 19.710 21.675 20.050 21.840 ;
      RECT 1.440 21.840 38.320 22.100 ;
      RECT 0.770 22.470 1.030 23.310 ;
      RECT 38.730 22.470 38.990 23.310 ;
      RECT 0.020 23.310 39.480 23.570 ;
      RECT 0.770 23.570 1.030 23.590 ;
      RECT 38.730 23.570 38.990 23.590 ;
    LAYER Metal2 ;
      RECT 2.250 0.990 19.820 1.190 ;
      RECT 21.190 0.990 27.830 1.190 ;
      RECT 18.460 1.430 33.650 1.630 ;
      RECT 11.470 1.930 12.270 2.130 ;
      RECT 20.320 1.930 22.010 2.130 ;
      RECT 19.040 2.910 36.790 3.110 ;
      RECT 2.250 3.850 16.580 4.050 ;
      RECT 19.195 3.850 19.995 4.050 ;
      RECT 2.250 4.830 33.870 5.030 ;
      RECT 11.470 5.770 12.270 5.970 ;
      RECT 16.765 5.770 21.490 5.970 ;
      RECT 6.985 6.750 17.065 6.950 ;
      RECT 2.250 7.250 16.100 7.450 ;
      RECT 17.650 7.250 28.950 7.450 ;
      RECT 6.650 8.130 24.550 8.330 ;
      RECT 8.850 9.490 28.950 9.690 ;
      RECT 13.250 9.930 22.350 10.130 ;
      RECT 2.250 10.430 17.950 10.630 ;
      RECT 15.450 10.870 20.030 11.070 ;
      RECT 6.650 11.310 24.550 11.510 ;
      RECT 8.850 12.670 17.950 12.870 ;
      RECT 13.250 13.110 22.350 13.310 ;
      RECT 4.030 13.610 16.580 13.810 ;
      RECT 19.480 13.610 20.280 13.810 ;
      RECT 9.550 14.050 19.340 14.250 ;
      RECT 20.320 14.050 30.210 14.250 ;
      RECT 14.210 14.490 25.550 14.690 ;
      RECT 18.460 14.930 35.730 15.130 ;
      RECT 2.650 16.730 37.980 16.930 ;
      RECT 11.720 17.170 29.210 17.370 ;
      RECT 13.810 17.610 27.500 17.810 ;
      RECT 14.900 18.050 23.480 18.250 ;
      RECT 16.280 18.490 24.830 18.690 ;
      RECT 19.730 18.930 36.630 19.130 ;
      RECT 6.370 19.430 25.790 19.630 ;
      RECT 30.810 19.430 33.870 19.630 ;
      RECT 3.580 20.780 24.340 20.980 ;
      RECT 26.095 20.780 26.895 20.980 ;
      RECT 33.570 20.780 35.940 20.980 ;
      RECT 5.440 21.220 22.480 21.420 ;
      RECT 19.730 21.720 22.790 21.920 ;
      RECT 0.750 22.520 39.010 22.720 ;
    LAYER Metal3 ;
      RECT 11.770 0.500 11.970 22.770 ;
      RECT 19.570 0.940 19.770 4.100 ;
      RECT 18.510 1.380 18.710 21.470 ;
      RECT 20.370 1.880 20.570 21.030 ;
      RECT 16.815 2.860 17.015 7.000 ;
      RECT 19.090 2.860 19.290 18.300 ;
      RECT 26.395 3.300 26.595 21.030 ;
      RECT 16.330 3.800 16.530 18.740 ;
      RECT 33.620 4.780 33.820 21.030 ;
      RECT 15.850 7.200 16.050 14.740 ;
      RECT 17.700 7.200 17.900 19.680 ;
      RECT 19.780 7.640 19.980 19.180 ;
      RECT 22.540 15.320 22.740 21.970 ;
  END
END nemora_cosine

END LIBRARY
