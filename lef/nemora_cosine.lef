# written by `nemora lef cosine` from build/gds/nemora_cosine.gds; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nemora_cosine
  CLASS BLOCK ;
  FOREIGN nemora_cosine 0.000 0.000 ;
  ORIGIN 0.030 0.030 ;
  SIZE 39.820 BY 25.690 ;
  SYMMETRY X Y ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 2.650 16.820 37.110 17.020 ;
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
        RECT 6.440 5.290 15.120 5.490 ;
    END
  END in_p
  PIN in_n
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 23.200 5.290 31.880 5.490 ;
    END
  END in_n
  PIN vc
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 26.635 3.370 33.945 3.570 ;
    END
  END vc
  PIN vdc
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 26.995 23.260 27.795 23.460 ;
    END
  END vdc
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.340 2.930 17.820 3.130 ;
    END
  END ibias
  PIN iout
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 19.680 7.290 21.630 7.490 ;
    END
  END iout
  OBS
    LAYER Metal1 ;
      RECT 0.770 0.000 1.030 0.020 ;
      RECT 38.730 0.000 38.990 0.020 ;
      RECT 0.020 0.020 39.740 0.280 ;
      RECT 0.020 0.280 0.280 1.910 ;
      RECT 0.770 0.280 1.030 0.800 ;
      RECT 38.730 0.280 38.990 0.800 ;
      RECT 39.480 0.280 39.740 25.610 ;
      RECT 2.270 0.940 2.530 1.980 ;
      RECT 22.630 0.940 22.890 1.980 ;
      RECT 30.160 0.940 30.420 1.980 ;
      RECT 37.170 1.380 37.430 1.980 ;
      RECT 0.970 1.880 1.130 2.400 ;
      RECT 1.800 1.880 1.960 2.660 ;
      RECT 12.500 1.880 12.660 2.200 ;
      RECT 23.200 1.880 23.360 2.180 ;
      RECT 37.740 1.880 37.900 2.380 ;
      RECT 38.570 1.880 38.730 1.900 ;
      RECT 12.410 1.885 12.500 2.175 ;
      RECT 12.660 1.885 12.750 2.175 ;
      RECT 23.110 1.885 23.200 2.175 ;
      RECT 23.360 1.885 23.450 2.175 ;
      RECT 38.570 1.900 39.480 2.160 ;
      RECT 0.020 1.910 0.970 2.170 ;
      RECT 2.320 1.980 2.480 2.200 ;
      RECT 22.680 1.980 22.840 2.200 ;
      RECT 30.210 1.980 30.370 2.180 ;
      RECT 37.220 1.980 37.380 2.180 ;
      RECT 38.570 2.160 38.730 2.640 ;
      RECT 0.020 2.170 0.280 3.840 ;
      RECT 23.470 2.380 30.100 2.640 ;
      RECT 30.480 2.380 37.110 2.640 ;
      RECT 37.740 2.380 38.570 2.640 ;
      RECT 0.970 2.400 1.800 2.660 ;
      RECT 2.590 2.400 12.390 2.660 ;
      RECT 12.770 2.400 22.570 2.660 ;
      RECT 26.655 2.640 26.915 3.620 ;
      RECT 33.665 2.640 33.925 3.620 ;
      RECT 7.360 2.660 7.620 3.180 ;
      RECT 17.540 2.660 17.800 3.180 ;
      RECT 35.790 2.880 36.050 3.920 ;
      RECT 0.970 3.820 1.130 4.320 ;
      RECT 1.800 3.820 1.960 4.580 ;
      RECT 2.320 3.820 2.480 4.120 ;
      RECT 10.580 3.820 10.980 4.120 ;
      RECT 19.080 3.820 19.240 4.120 ;
      RECT 27.340 3.820 27.740 4.120 ;
      RECT 36.360 3.820 36.520 4.320 ;
      RECT 37.190 3.820 37.350 3.840 ;
      RECT 2.230 3.825 2.320 4.115 ;
      RECT 2.480 3.825 2.570 4.115 ;
      RECT 18.990 3.825 19.080 4.115 ;
      RECT 19.240 3.825 19.330 4.115 ;
      RECT 0.020 3.840 0.970 4.100 ;
      RECT 37.190 3.840 39.480 4.100 ;
      RECT 35.840 3.920 36.000 4.120 ;
      RECT 0.020 4.100 0.280 5.770 ;
      RECT 37.190 4.100 37.350 4.580 ;
      RECT 0.970 4.320 1.800 4.580 ;
      RECT 2.590 4.320 10.590 4.580 ;
      RECT 10.970 4.320 18.970 4.580 ;
      RECT 19.350 4.320 27.350 4.580 ;
      RECT 27.730 4.320 35.730 4.580 ;
      RECT 36.360 4.320 37.190 4.580 ;
      RECT 6.460 4.580 6.720 5.540 ;
      RECT 14.840 4.580 15.100 5.540 ;
      RECT 23.220 4.580 23.480 5.540 ;
      RECT 31.600 4.580 31.860 5.540 ;
      RECT 2.270 4.800 2.530 5.840 ;
      RECT 0.970 5.740 1.130 6.260 ;
      RECT 1.800 5.740 1.960 6.520 ;
      RECT 12.500 5.740 12.660 6.060 ;
      RECT 22.680 5.740 22.840 5.745 ;
      RECT 23.200 5.740 23.360 6.260 ;
      RECT 24.030 5.740 24.190 5.770 ;
      RECT 12.410 5.745 12.500 6.035 ;
      RECT 12.660 5.745 12.750 6.035 ;
      RECT 22.590 5.745 22.930 6.035 ;
      RECT 0.020 5.770 0.970 6.030 ;
      RECT 24.030 5.770 39.480 6.030 ;
      RECT 2.320 5.840 2.480 6.060 ;
      RECT 0.020 6.030 0.280 8.240 ;
      RECT 24.030 6.030 24.190 6.520 ;
      RECT 22.680 6.035 22.840 6.520 ;
      RECT 0.970 6.260 1.800 6.520 ;
      RECT 2.590 6.260 12.390 6.520 ;
      RECT 12.770 6.260 22.680 6.520 ;
      RECT 23.200 6.260 24.030 6.520 ;
      RECT 7.360 6.520 7.620 7.040 ;
      RECT 0.970 7.240 1.130 9.705 ;
      RECT 1.800 7.240 1.960 9.705 ;
      RECT 2.320 7.240 2.480 7.685 ;
      RECT 8.130 7.240 8.290 8.125 ;
      RECT 13.820 7.240 14.220 9.505 ;
      RECT 19.750 7.240 19.910 9.505 ;
      RECT 25.440 7.240 25.840 9.505 ;
      RECT 31.370 7.240 31.530 8.125 ;
      RECT 37.180 7.240 37.340 8.565 ;
      RECT 37.700 7.240 37.860 9.705 ;
      RECT 38.530 7.240 38.690 8.240 ;
      RECT 19.660 7.245 19.750 7.535 ;
      RECT 19.910 7.245 20.000 7.535 ;
      RECT 2.230 7.685 2.570 7.975 ;
      RECT 2.320 7.975 2.480 9.965 ;
      RECT 8.040 8.125 8.380 8.415 ;
      RECT 31.280 8.125 31.620 8.415 ;
      RECT 0.020 8.240 0.970 8.500 ;
      RECT 38.530 8.240 39.480 8.500 ;
      RECT 8.130 8.415 8.290 9.505 ;
      RECT 31.370 8.415 31.530 9.505 ;
      RECT 0.020 8.500 0.280 12.130 ;
      RECT 38.530 8.500 38.690 9.965 ;
      RECT 37.090 8.565 37.430 8.855 ;
      RECT 37.180 8.855 37.340 9.965 ;
      RECT 0.970 9.705 1.960 9.965 ;
      RECT 2.480 9.705 8.020 9.965 ;
      RECT 8.400 9.705 13.830 9.965 ;
      RECT 14.210 9.705 19.640 9.965 ;
      RECT 20.020 9.705 25.450 9.965 ;
      RECT 25.830 9.705 31.260 9.965 ;
      RECT 31.640 9.705 37.180 9.965 ;
      RECT 37.700 9.705 38.530 9.965 ;
      RECT 10.985 9.965 11.245 10.485 ;
      RECT 16.795 9.965 17.055 10.925 ;
      RECT 22.605 9.965 22.865 10.485 ;
      RECT 28.415 9.965 28.675 10.925 ;
      RECT 0.970 11.125 1.130 13.590 ;
      RECT 1.800 11.125 1.960 13.590 ;
      RECT 2.320 11.125 2.480 11.130 ;
      RECT 8.130 11.125 8.290 12.010 ;
      RECT 13.820 11.125 14.220 13.390 ;
      RECT 19.750 11.125 19.910 11.570 ;
      RECT 25.440 11.125 25.840 13.390 ;
      RECT 31.370 11.125 31.530 12.010 ;
      RECT 37.180 11.125 37.340 11.130 ;
      RECT 37.700 11.125 37.860 13.590 ;
      RECT 38.530 11.125 38.690 12.130 ;
      RECT 2.230 11.130 2.570 11.420 ;
      RECT 37.090 11.130 37.430 11.420 ;
      RECT 2.320 11.420 2.480 13.850 ;
      RECT 37.180 11.420 37.340 13.850 ;
      RECT 19.660 11.570 20.000 11.860 ;
      RECT 19.750 11.860 19.910 13.390 ;
      RECT 8.040 12.010 8.380 12.300 ;
      RECT 31.280 12.010 31.620 12.300 ;
      RECT 0.020 12.130 0.970 12.390 ;
      RECT 38.530 12.130 39.480 12.390 ;
      RECT 8.130 12.300 8.290 13.390 ;
      RECT 31.370 12.300 31.530 13.390 ;
      RECT 0.020 12.390 0.280 25.350 ;
      RECT 38.530 12.390 38.690 13.850 ;
      RECT 0.970 13.590 1.960 13.850 ;
      RECT 2.480 13.590 8.020 13.850 ;
      RECT 8.400 13.590 13.830 13.850 ;
      RECT 14.210 13.590 19.640 13.850 ;
      RECT 20.020 13.590 25.450 13.850 ;
      RECT 25.830 13.590 31.260 13.850 ;
      RECT 31.640 13.590 37.180 13.850 ;
      RECT 37.700 13.590 38.530 13.850 ;
      RECT 10.985 13.850 11.245 14.370 ;
      RECT 16.795 13.850 17.055 14.810 ;
      RECT 22.605 13.850 22.865 14.370 ;
      RECT 28.415 13.850 28.675 14.810 ;
      RECT 1.370 15.010 1.530 18.400 ;
      RECT 2.200 15.010 2.360 18.400 ;
      RECT 2.360 15.010 2.970 18.200 ;
      RECT 4.100 15.010 4.260 18.400 ;
      RECT 5.480 15.010 5.640 16.775 ;
      RECT 6.860 15.010 7.020 18.200 ;
      RECT 8.240 15.010 8.400 16.775 ;
      RECT 9.620 15.010 9.780 15.455 ;
      RECT 11.000 15.010 11.160 16.775 ;
      RECT 12.380 15.010 12.540 15.455 ;
      RECT 13.760 15.010 13.920 16.775 ;
      RECT 14.280 15.010 14.440 15.895 ;
      RECT 15.540 15.010 15.940 18.200 ;
      RECT 17.040 15.010 17.200 16.775 ;
      RECT 18.300 15.010 18.700 18.200 ;
      RECT 19.800 15.010 19.960 18.200 ;
      RECT 21.060 15.010 21.460 18.200 ;
      RECT 22.560 15.010 22.720 16.775 ;
      RECT 23.820 15.010 24.220 18.200 ;
      RECT 25.320 15.010 25.480 15.895 ;
      RECT 25.840 15.010 26.000 16.775 ;
      RECT 27.220 15.010 27.380 15.455 ;
      RECT 28.600 15.010 28.760 16.775 ;
      RECT 29.980 15.010 30.140 15.455 ;
      RECT 31.360 15.010 31.520 16.775 ;
      RECT 32.740 15.010 32.900 16.335 ;
      RECT 34.120 15.010 34.280 16.775 ;
      RECT 35.500 15.010 35.660 16.335 ;
      RECT 36.790 15.010 37.400 18.200 ;
      RECT 37.400 15.010 37.560 18.400 ;
      RECT 38.230 15.010 38.390 18.400 ;
      RECT 4.010 15.015 4.100 15.305 ;
      RECT 4.260 15.015 4.350 15.305 ;
      RECT 6.770 15.015 6.860 15.305 ;
      RECT 7.020 15.015 7.110 15.305 ;
      RECT 19.710 15.015 19.800 15.305 ;
      RECT 19.960 15.015 20.050 15.305 ;
      RECT 9.530 15.455 9.870 15.745 ;
      RECT 12.290 15.455 12.630 15.745 ;
      RECT 27.130 15.455 27.470 15.745 ;
      RECT 29.890 15.455 30.230 15.745 ;
      RECT 9.620 15.745 9.780 18.400 ;
      RECT 12.380 15.745 12.540 18.200 ;
      RECT 27.220 15.745 27.380 18.400 ;
      RECT 29.980 15.745 30.140 18.200 ;
      RECT 14.190 15.895 14.530 16.185 ;
      RECT 25.230 15.895 25.570 16.185 ;
      RECT 14.280 16.185 14.440 18.200 ;
      RECT 25.320 16.185 25.480 18.200 ;
      RECT 32.650 16.335 32.990 16.625 ;
      RECT 35.410 16.335 35.750 16.625 ;
      RECT 32.740 16.625 32.900 18.400 ;
      RECT 35.500 16.625 35.660 18.200 ;
      RECT 5.390 16.775 5.730 17.065 ;
      RECT 8.150 16.775 8.490 17.065 ;
      RECT 10.910 16.775 11.250 17.065 ;
      RECT 13.670 16.775 14.010 17.065 ;
      RECT 16.950 16.775 17.290 17.065 ;
      RECT 22.470 16.775 22.810 17.065 ;
      RECT 25.750 16.775 26.090 17.065 ;
      RECT 28.510 16.775 28.850 17.065 ;
      RECT 31.270 16.775 31.610 17.065 ;
      RECT 34.030 16.775 34.370 17.065 ;
      RECT 5.480 17.065 5.640 18.200 ;
      RECT 8.240 17.065 8.400 18.200 ;
      RECT 11.000 17.065 11.160 18.200 ;
      RECT 13.760 17.065 13.920 18.200 ;
      RECT 17.040 17.065 17.200 18.200 ;
      RECT 22.560 17.065 22.720 18.200 ;
      RECT 25.840 17.065 26.000 18.200 ;
      RECT 28.600 17.065 28.760 18.200 ;
      RECT 31.360 17.065 31.520 18.200 ;
      RECT 34.120 17.065 34.280 18.200 ;
      RECT 1.370 18.400 2.360 18.660 ;
      RECT 2.990 18.400 8.130 18.660 ;
      RECT 8.510 18.400 13.650 18.660 ;
      RECT 14.550 18.400 15.550 18.660 ;
      RECT 15.930 18.400 16.930 18.660 ;
      RECT 17.310 18.400 18.310 18.660 ;
      RECT 18.690 18.400 19.690 18.660 ;
      RECT 20.070 18.400 21.070 18.660 ;
      RECT 21.450 18.400 22.450 18.660 ;
      RECT 22.830 18.400 23.830 18.660 ;
      RECT 24.210 18.400 25.210 18.660 ;
      RECT 26.110 18.400 31.250 18.660 ;
      RECT 31.630 18.400 36.770 18.660 ;
      RECT 37.400 18.400 38.390 18.660 ;
      RECT 14.920 18.660 15.180 20.060 ;
      RECT 16.300 18.660 16.560 20.500 ;
      RECT 17.680 18.660 17.940 20.500 ;
      RECT 19.060 18.660 19.320 20.060 ;
      RECT 20.440 18.660 20.700 20.500 ;
      RECT 21.820 18.660 22.080 20.060 ;
      RECT 23.200 18.660 23.460 20.060 ;
      RECT 24.950 18.660 25.210 20.500 ;
      RECT 2.670 18.880 2.930 21.140 ;
      RECT 9.950 18.880 10.210 21.240 ;
      RECT 17.230 18.880 17.490 21.240 ;
      RECT 24.510 18.880 24.770 21.240 ;
      RECT 28.530 18.880 28.790 21.240 ;
      RECT 31.290 18.880 31.550 21.240 ;
      RECT 34.050 18.880 34.310 21.240 ;
      RECT 36.780 18.880 37.040 21.240 ;
      RECT 28.010 19.320 28.270 21.240 ;
      RECT 35.430 20.640 35.690 21.240 ;
      RECT 1.370 21.140 1.530 22.290 ;
      RECT 2.200 21.140 2.360 22.290 ;
      RECT 2.360 21.140 2.970 22.090 ;
      RECT 4.420 21.140 4.820 22.090 ;
      RECT 6.360 21.140 6.520 22.090 ;
      RECT 8.060 21.140 8.460 22.090 ;
      RECT 11.700 21.140 12.100 22.090 ;
      RECT 13.640 21.140 13.800 21.585 ;
      RECT 15.340 21.140 15.740 22.090 ;
      RECT 18.980 21.140 19.380 22.090 ;
      RECT 20.920 21.140 21.080 22.090 ;
      RECT 22.620 21.140 23.020 22.090 ;
      RECT 25.080 21.140 25.240 22.040 ;
      RECT 26.570 21.140 26.730 21.585 ;
      RECT 29.960 21.140 30.120 21.145 ;
      RECT 32.720 21.140 32.880 21.440 ;
      RECT 36.000 21.140 36.160 21.640 ;
      RECT 6.270 21.145 6.360 21.435 ;
      RECT 6.520 21.145 6.610 21.435 ;
      RECT 20.830 21.145 20.920 21.435 ;
      RECT 21.080 21.145 21.170 21.435 ;
      RECT 24.990 21.145 25.080 21.435 ;
      RECT 25.240 21.145 25.330 21.435 ;
      RECT 29.870 21.145 30.210 21.435 ;
      RECT 32.630 21.145 32.720 21.435 ;
      RECT 32.880 21.145 32.970 21.435 ;
      RECT 10.000 21.240 10.160 22.090 ;
      RECT 17.280 21.240 17.440 22.090 ;
      RECT 24.560 21.240 24.720 22.090 ;
      RECT 28.060 21.240 28.220 22.040 ;
      RECT 28.580 21.240 28.740 21.440 ;
      RECT 31.340 21.240 31.500 21.440 ;
      RECT 34.100 21.240 34.260 21.440 ;
      RECT 35.480 21.240 35.640 21.440 ;
      RECT 36.830 21.240 36.990 21.900 ;
      RECT 29.960 21.435 30.120 21.640 ;
      RECT 13.550 21.585 13.890 21.875 ;
      RECT 26.480 21.585 26.820 21.875 ;
      RECT 28.850 21.640 33.990 21.900 ;
      RECT 34.370 21.640 35.370 21.900 ;
      RECT 36.000 21.640 36.830 21.900 ;
      RECT 13.640 21.875 13.800 22.090 ;
      RECT 26.570 21.875 26.730 22.040 ;
      RECT 34.740 21.900 35.000 23.070 ;
      RECT 25.350 22.240 26.460 22.500 ;
      RECT 26.840 22.240 27.950 22.500 ;
      RECT 1.370 22.290 2.360 22.550 ;
      RECT 2.990 22.290 4.430 22.550 ;
      RECT 4.810 22.290 6.250 22.550 ;
      RECT 6.630 22.290 8.070 22.550 ;
      RECT 8.450 22.290 9.890 22.550 ;
      RECT 10.270 22.290 11.710 22.550 ;
      RECT 12.090 22.290 13.530 22.550 ;
      RECT 13.910 22.290 15.350 22.550 ;
      RECT 15.730 22.290 17.170 22.550 ;
      RECT 17.550 22.290 18.990 22.550 ;
      RECT 19.370 22.290 20.810 22.550 ;
      RECT 21.190 22.290 22.630 22.550 ;
      RECT 23.010 22.290 24.450 22.550 ;
      RECT 25.775 22.500 26.035 23.070 ;
      RECT 27.265 22.500 27.525 23.510 ;
      RECT 3.580 22.550 3.840 23.070 ;
      RECT 5.400 22.550 5.660 23.510 ;
      RECT 7.220 22.550 7.480 23.070 ;
      RECT 9.040 22.550 9.300 23.510 ;
      RECT 10.860 22.550 11.120 23.070 ;
      RECT 12.680 22.550 12.940 23.510 ;
      RECT 14.500 22.550 14.760 23.070 ;
      RECT 16.320 22.550 16.580 23.510 ;
      RECT 18.140 22.550 18.400 23.510 ;
      RECT 19.960 22.550 20.220 23.070 ;
      RECT 21.780 22.550 22.040 23.510 ;
      RECT 23.600 22.550 23.860 23.070 ;
      RECT 19.710 23.715 20.050 23.880 ;
      RECT 1.440 23.880 38.320 24.140 ;
      RECT 0.770 24.510 1.030 25.350 ;
      RECT 38.730 24.510 38.990 25.350 ;
      RECT 0.020 25.350 39.480 25.610 ;
      RECT 0.770 25.610 1.030 25.630 ;
      RECT 38.730 25.610 38.990 25.630 ;
    LAYER Metal2 ;
      RECT 2.250 0.990 20.720 1.190 ;
      RECT 22.610 0.990 30.440 1.190 ;
      RECT 18.120 1.430 37.450 1.630 ;
      RECT 12.180 1.930 12.980 2.130 ;
      RECT 19.940 1.930 23.430 2.130 ;
      RECT 19.040 2.930 36.070 3.130 ;
      RECT 2.250 3.870 16.580 4.070 ;
      RECT 19.010 3.870 20.720 4.070 ;
      RECT 2.250 4.850 32.950 5.050 ;
      RECT 12.180 5.790 12.980 5.990 ;
      RECT 17.520 5.790 22.910 5.990 ;
      RECT 7.340 6.790 17.820 6.990 ;
      RECT 2.250 7.730 22.885 7.930 ;
      RECT 8.060 8.170 31.600 8.370 ;
      RECT 20.850 8.610 37.410 8.810 ;
      RECT 10.965 10.235 22.885 10.435 ;
      RECT 16.775 10.675 28.695 10.875 ;
      RECT 2.250 11.175 21.150 11.375 ;
      RECT 22.585 11.175 37.410 11.375 ;
      RECT 19.680 11.615 21.630 11.815 ;
      RECT 8.060 12.055 31.600 12.255 ;
      RECT 10.965 14.120 22.885 14.320 ;
      RECT 16.775 14.560 28.695 14.760 ;
      RECT 4.030 15.060 16.580 15.260 ;
      RECT 19.730 15.060 21.630 15.260 ;
      RECT 9.550 15.500 19.340 15.700 ;
      RECT 19.940 15.500 30.210 15.700 ;
      RECT 14.210 15.940 25.550 16.140 ;
      RECT 18.120 16.380 35.730 16.580 ;
      RECT 2.650 18.930 37.060 19.130 ;
      RECT 12.430 19.370 28.290 19.570 ;
      RECT 14.900 19.810 23.480 20.010 ;
      RECT 16.280 20.250 25.230 20.450 ;
      RECT 21.330 20.690 35.710 20.890 ;
      RECT 6.290 21.190 25.310 21.390 ;
      RECT 29.890 21.190 32.950 21.390 ;
      RECT 13.570 21.630 26.800 21.830 ;
      RECT 3.560 22.820 23.880 23.020 ;
      RECT 25.755 22.820 26.935 23.020 ;
      RECT 32.650 22.820 35.020 23.020 ;
      RECT 5.380 23.260 22.060 23.460 ;
      RECT 19.730 23.760 22.400 23.960 ;
      RECT 0.750 24.560 39.010 24.760 ;
    LAYER Metal3 ;
      RECT 12.480 0.500 12.680 24.810 ;
      RECT 20.470 0.940 20.670 4.120 ;
      RECT 18.170 1.380 18.370 23.510 ;
      RECT 19.990 1.880 20.190 23.070 ;
      RECT 17.570 2.880 17.770 7.040 ;
      RECT 19.090 2.880 19.290 20.060 ;
      RECT 26.685 3.320 26.885 23.070 ;
      RECT 16.330 3.820 16.530 20.500 ;
      RECT 32.700 4.800 32.900 23.070 ;
      RECT 21.380 7.240 21.580 20.940 ;
      RECT 22.635 7.680 22.835 16.190 ;
      RECT 20.900 8.560 21.100 21.440 ;
      RECT 22.150 16.770 22.350 24.010 ;
  END
END nemora_cosine

END LIBRARY
