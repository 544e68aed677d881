# written by `nemora lef cosine` from build/gds/nemora_cosine.gds; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nemora_cosine
  CLASS BLOCK ;
  FOREIGN nemora_cosine 0.000 0.000 ;
  ORIGIN 0.030 0.030 ;
  SIZE 41.580 BY 27.350 ;
  SYMMETRY X Y ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 7.440 1.430 13.990 1.630 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0.750 0.550 40.770 0.750 ;
    END
  END vss
  PIN in_p
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.520 2.310 13.100 2.510 ;
    END
  END in_p
  PIN in_n
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 16.720 1.430 18.300 1.630 ;
    END
  END in_n
  PIN vc
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.040 0.990 6.120 1.190 ;
    END
  END vc
  PIN vdc
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 16.030 23.050 16.830 23.250 ;
    END
  END vdc
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.180 1.870 14.380 2.070 ;
    END
  END ibias
  PIN iout
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 26.730 3.250 34.670 3.450 ;
    END
  END iout
  OBS
    LAYER Metal1 ;
      RECT 0.770 0.000 1.030 0.020 ;
      RECT 40.490 0.000 40.750 0.020 ;
      RECT 0.020 0.020 41.500 0.280 ;
      RECT 0.020 0.280 0.280 27.010 ;
      RECT 0.770 0.280 1.030 0.800 ;
      RECT 40.490 0.280 40.750 0.800 ;
      RECT 41.240 0.280 41.500 27.270 ;
      RECT 1.400 0.500 1.660 3.270 ;
      RECT 4.430 0.500 4.690 3.270 ;
      RECT 8.600 0.500 8.860 3.270 ;
      RECT 9.740 0.500 10.000 3.270 ;
      RECT 10.880 0.500 11.140 3.270 ;
      RECT 15.330 0.500 15.590 3.270 ;
      RECT 19.850 0.500 20.110 3.270 ;
      RECT 2.060 0.940 2.320 9.510 ;
      RECT 5.840 0.940 6.100 9.510 ;
      RECT 6.980 0.940 7.240 4.540 ;
      RECT 2.540 1.380 2.800 3.270 ;
      RECT 6.320 1.380 6.580 3.270 ;
      RECT 7.460 1.380 7.720 3.270 ;
      RECT 16.740 1.380 17.000 7.080 ;
      RECT 18.020 1.380 18.280 7.080 ;
      RECT 3.200 1.820 3.460 8.770 ;
      RECT 8.120 1.820 8.380 8.770 ;
      RECT 9.260 1.820 9.520 8.770 ;
      RECT 10.400 1.820 10.660 8.770 ;
      RECT 14.100 1.820 14.360 8.770 ;
      RECT 17.290 1.820 17.550 3.270 ;
      RECT 18.570 1.820 18.830 3.270 ;
      RECT 11.540 2.260 11.800 7.080 ;
      RECT 12.820 2.260 13.080 7.080 ;
      RECT 12.090 2.700 12.350 3.270 ;
      RECT 13.370 2.700 13.630 3.270 ;
      RECT 20.850 3.200 21.010 3.645 ;
      RECT 21.680 3.200 21.840 5.100 ;
      RECT 22.200 3.200 22.360 4.900 ;
      RECT 26.280 3.200 26.440 3.645 ;
      RECT 30.240 3.200 30.640 4.900 ;
      RECT 34.440 3.200 34.600 4.900 ;
      RECT 34.960 3.200 35.120 3.645 ;
      RECT 39.040 3.200 39.200 4.085 ;
      RECT 39.560 3.200 39.720 5.100 ;
      RECT 40.390 3.200 40.550 3.920 ;
      RECT 22.110 3.205 22.200 3.495 ;
      RECT 22.360 3.205 22.450 3.495 ;
      RECT 34.350 3.205 34.440 3.495 ;
      RECT 34.600 3.205 34.690 3.495 ;
      RECT 0.920 3.270 1.680 3.430 ;
      RECT 2.520 3.270 2.820 3.430 ;
      RECT 3.660 3.270 5.460 3.430 ;
      RECT 6.300 3.270 6.600 3.430 ;
      RECT 7.440 3.270 7.740 3.430 ;
      RECT 8.580 3.270 8.880 3.430 ;
      RECT 9.720 3.270 10.020 3.430 ;
      RECT 10.860 3.270 11.160 3.430 ;
      RECT 12.000 3.270 12.440 3.430 ;
      RECT 13.280 3.270 13.720 3.430 ;
      RECT 14.560 3.270 16.360 3.430 ;
      RECT 17.200 3.270 17.640 3.430 ;
      RECT 18.480 3.270 18.920 3.430 ;
      RECT 19.300 3.270 20.200 3.430 ;
      RECT 0.920 3.430 1.180 9.620 ;
      RECT 19.300 3.430 19.560 7.190 ;
      RECT 20.760 3.645 21.100 3.935 ;
      RECT 26.190 3.645 26.530 3.935 ;
      RECT 34.870 3.645 35.210 3.935 ;
      RECT 40.390 3.920 41.240 4.180 ;
      RECT 20.850 3.935 21.010 5.100 ;
      RECT 26.280 3.935 26.440 4.900 ;
      RECT 34.960 3.935 35.120 4.900 ;
      RECT 38.950 4.085 39.290 4.375 ;
      RECT 40.390 4.180 40.550 5.360 ;
      RECT 39.040 4.375 39.200 5.360 ;
      RECT 7.440 4.650 7.740 4.810 ;
      RECT 7.460 4.810 7.720 13.400 ;
      RECT 20.850 5.100 21.840 5.360 ;
      RECT 22.470 5.100 26.170 5.360 ;
      RECT 26.550 5.100 30.250 5.360 ;
      RECT 30.630 5.100 34.330 5.360 ;
      RECT 35.230 5.100 39.040 5.360 ;
      RECT 39.560 5.100 40.390 5.360 ;
      RECT 24.190 5.360 24.450 5.880 ;
      RECT 28.270 5.360 28.530 5.880 ;
      RECT 32.350 5.360 32.610 6.320 ;
      RECT 20.850 6.520 21.010 8.420 ;
      RECT 21.680 6.520 21.840 8.420 ;
      RECT 22.200 6.520 22.360 6.965 ;
      RECT 26.160 6.520 26.560 8.220 ;
      RECT 30.360 6.520 30.520 8.220 ;
      RECT 30.880 6.520 31.040 8.220 ;
      RECT 34.840 6.520 35.240 8.220 ;
      RECT 39.040 6.520 39.200 6.965 ;
      RECT 39.560 6.520 39.720 8.420 ;
      RECT 40.390 6.520 40.550 7.240 ;
      RECT 20.760 6.525 20.850 6.815 ;
      RECT 21.010 6.525 21.100 6.815 ;
      RECT 30.270 6.525 30.360 6.815 ;
      RECT 30.520 6.525 30.610 6.815 ;
      RECT 30.790 6.525 30.880 6.815 ;
      RECT 31.040 6.525 31.130 6.815 ;
      RECT 22.110 6.965 22.450 7.255 ;
      RECT 38.950 6.965 39.290 7.255 ;
      RECT 12.000 7.190 12.440 7.350 ;
      RECT 13.280 7.190 13.720 7.350 ;
      RECT 17.200 7.190 17.640 7.350 ;
      RECT 18.480 7.190 18.920 7.350 ;
      RECT 19.300 7.190 20.200 7.350 ;
      RECT 40.390 7.240 41.240 7.500 ;
      RECT 22.200 7.255 22.360 8.220 ;
      RECT 39.040 7.255 39.200 8.220 ;
      RECT 12.090 7.350 12.350 12.520 ;
      RECT 13.370 7.350 13.630 14.280 ;
      RECT 17.290 7.350 17.550 14.280 ;
      RECT 18.570 7.350 18.830 12.520 ;
      RECT 40.390 7.500 40.550 8.680 ;
      RECT 20.850 8.420 21.840 8.680 ;
      RECT 22.470 8.420 26.170 8.680 ;
      RECT 26.550 8.420 30.250 8.680 ;
      RECT 31.150 8.420 34.850 8.680 ;
      RECT 35.230 8.420 38.930 8.680 ;
      RECT 39.560 8.420 40.390 8.680 ;
      RECT 24.190 8.680 24.450 9.200 ;
      RECT 28.270 8.680 28.530 9.640 ;
      RECT 32.870 8.680 33.130 9.640 ;
      RECT 36.950 8.680 37.210 9.200 ;
      RECT 3.660 8.880 5.460 9.040 ;
      RECT 8.580 8.880 8.880 9.040 ;
      RECT 9.720 8.880 10.020 9.040 ;
      RECT 10.860 8.880 11.160 9.040 ;
      RECT 14.560 8.880 16.360 9.040 ;
      RECT 4.430 9.040 4.690 12.960 ;
      RECT 8.600 9.040 8.860 13.400 ;
      RECT 9.740 9.040 10.000 13.840 ;
      RECT 10.880 9.040 11.140 14.280 ;
      RECT 15.330 9.040 15.590 14.280 ;
      RECT 0.920 9.620 1.680 9.780 ;
      RECT 2.520 9.620 2.820 9.780 ;
      RECT 6.300 9.620 6.600 9.780 ;
      RECT 2.540 9.780 2.800 12.520 ;
      RECT 6.320 9.780 6.580 12.960 ;
      RECT 20.850 9.840 21.010 11.740 ;
      RECT 21.680 9.840 21.840 11.740 ;
      RECT 21.840 9.840 22.450 11.540 ;
      RECT 26.280 9.840 26.440 10.285 ;
      RECT 26.800 9.840 26.960 11.540 ;
      RECT 30.760 9.840 31.160 11.540 ;
      RECT 34.960 9.840 35.120 10.725 ;
      RECT 39.040 9.840 39.200 11.165 ;
      RECT 39.560 9.840 39.720 11.740 ;
      RECT 40.390 9.840 40.550 10.560 ;
      RECT 26.710 9.845 26.800 10.135 ;
      RECT 26.960 9.845 27.050 10.135 ;
      RECT 26.190 10.285 26.530 10.575 ;
      RECT 40.390 10.560 41.240 10.820 ;
      RECT 26.280 10.575 26.440 12.000 ;
      RECT 34.870 10.725 35.210 11.015 ;
      RECT 40.390 10.820 40.550 12.000 ;
      RECT 34.960 11.015 35.120 11.540 ;
      RECT 38.950 11.165 39.290 11.455 ;
      RECT 39.040 11.455 39.200 11.540 ;
      RECT 20.850 11.740 21.840 12.000 ;
      RECT 22.470 11.740 26.280 12.000 ;
      RECT 27.070 11.740 30.770 12.000 ;
      RECT 31.150 11.740 34.850 12.000 ;
      RECT 35.230 11.740 38.930 12.000 ;
      RECT 39.560 11.740 40.390 12.000 ;
      RECT 28.790 12.000 29.050 12.520 ;
      RECT 32.870 12.000 33.130 13.400 ;
      RECT 36.950 12.000 37.210 13.400 ;
      RECT 1.370 14.480 1.530 16.700 ;
      RECT 2.200 14.480 2.360 16.700 ;
      RECT 2.360 14.480 2.970 16.500 ;
      RECT 4.100 14.480 4.260 14.485 ;
      RECT 5.480 14.480 5.640 15.805 ;
      RECT 6.860 14.480 7.020 16.500 ;
      RECT 8.240 14.480 8.400 15.805 ;
      RECT 9.620 14.480 9.780 14.925 ;
      RECT 11.000 14.480 11.160 15.805 ;
      RECT 12.380 14.480 12.540 14.925 ;
      RECT 13.760 14.480 13.920 15.805 ;
      RECT 14.280 14.480 14.440 15.365 ;
      RECT 15.540 14.480 15.940 16.500 ;
      RECT 17.040 14.480 17.200 15.805 ;
      RECT 18.300 14.480 18.700 16.500 ;
      RECT 19.800 14.480 19.960 16.500 ;
      RECT 21.060 14.480 21.460 16.500 ;
      RECT 22.560 14.480 22.720 15.805 ;
      RECT 23.820 14.480 24.220 16.500 ;
      RECT 25.320 14.480 25.480 15.365 ;
      RECT 25.840 14.480 26.000 16.700 ;
      RECT 26.670 14.480 26.830 15.805 ;
      RECT 4.010 14.485 4.350 14.775 ;
      RECT 6.770 14.485 6.860 14.775 ;
      RECT 7.020 14.485 7.110 14.775 ;
      RECT 19.710 14.485 19.800 14.775 ;
      RECT 19.960 14.485 20.050 14.775 ;
      RECT 4.100 14.775 4.260 16.700 ;
      RECT 9.530 14.925 9.870 15.215 ;
      RECT 12.290 14.925 12.630 15.215 ;
      RECT 9.620 15.215 9.780 16.700 ;
      RECT 12.380 15.215 12.540 16.500 ;
      RECT 14.190 15.365 14.530 15.655 ;
      RECT 25.230 15.365 25.570 15.655 ;
      RECT 14.280 15.655 14.440 16.500 ;
      RECT 25.320 15.655 25.480 16.500 ;
      RECT 5.390 15.805 5.730 16.095 ;
      RECT 8.150 15.805 8.490 16.095 ;
      RECT 10.910 15.805 11.250 16.095 ;
      RECT 13.670 15.805 14.010 16.095 ;
      RECT 16.950 15.805 17.290 16.095 ;
      RECT 22.470 15.805 22.810 16.095 ;
      RECT 26.580 15.805 26.920 16.095 ;
      RECT 5.480 16.095 5.640 16.500 ;
      RECT 8.240 16.095 8.400 16.500 ;
      RECT 11.000 16.095 11.160 16.500 ;
      RECT 13.760 16.095 13.920 16.500 ;
      RECT 17.040 16.095 17.200 16.500 ;
      RECT 22.560 16.095 22.720 16.500 ;
      RECT 26.670 16.095 26.830 16.960 ;
      RECT 1.370 16.700 2.360 16.960 ;
      RECT 2.990 16.700 8.130 16.960 ;
      RECT 8.510 16.700 13.650 16.960 ;
      RECT 14.550 16.700 15.550 16.960 ;
      RECT 15.930 16.700 16.930 16.960 ;
      RECT 17.310 16.700 18.310 16.960 ;
      RECT 18.690 16.700 19.690 16.960 ;
      RECT 20.070 16.700 21.070 16.960 ;
      RECT 21.450 16.700 22.450 16.960 ;
      RECT 22.830 16.700 23.830 16.960 ;
      RECT 24.210 16.700 25.210 16.960 ;
      RECT 25.840 16.700 26.670 16.960 ;
      RECT 14.920 16.960 15.180 17.480 ;
      RECT 16.300 16.960 16.560 17.920 ;
      RECT 17.680 16.960 17.940 17.920 ;
      RECT 19.060 16.960 19.320 17.480 ;
      RECT 20.440 16.960 20.700 17.920 ;
      RECT 21.820 16.960 22.080 17.480 ;
      RECT 23.200 16.960 23.460 17.480 ;
      RECT 24.580 16.960 24.840 17.920 ;
      RECT 20.510 18.125 20.850 18.290 ;
      RECT 1.390 18.290 39.970 18.550 ;
      RECT 2.670 18.920 2.930 20.300 ;
      RECT 5.430 18.920 5.690 20.400 ;
      RECT 8.190 18.920 8.450 20.400 ;
      RECT 10.950 18.920 11.210 20.400 ;
      RECT 13.710 18.920 13.970 20.400 ;
      RECT 17.510 18.920 17.770 20.400 ;
      RECT 20.270 18.920 20.530 20.400 ;
      RECT 23.030 18.920 23.290 20.400 ;
      RECT 25.760 18.920 26.020 20.400 ;
      RECT 14.230 19.360 14.490 20.400 ;
      RECT 16.990 19.800 17.250 20.400 ;
      RECT 1.370 20.300 1.530 22.520 ;
      RECT 2.200 20.300 2.360 22.520 ;
      RECT 2.360 20.300 2.970 22.320 ;
      RECT 4.100 20.300 4.260 20.305 ;
      RECT 6.860 20.300 7.020 22.320 ;
      RECT 9.620 20.300 9.780 20.745 ;
      RECT 12.380 20.300 12.540 20.745 ;
      RECT 15.660 20.300 15.820 20.745 ;
      RECT 18.940 20.300 19.100 20.305 ;
      RECT 21.700 20.300 21.860 20.600 ;
      RECT 24.460 20.300 24.620 20.600 ;
      RECT 24.980 20.300 25.140 20.800 ;
      RECT 4.010 20.305 4.350 20.595 ;
      RECT 6.770 20.305 6.860 20.595 ;
      RECT 7.020 20.305 7.110 20.595 ;
      RECT 18.850 20.305 19.190 20.595 ;
      RECT 21.610 20.305 21.700 20.595 ;
      RECT 21.860 20.305 21.950 20.595 ;
      RECT 24.370 20.305 24.460 20.595 ;
      RECT 24.620 20.305 24.710 20.595 ;
      RECT 5.480 20.400 5.640 22.320 ;
      RECT 8.240 20.400 8.400 22.320 ;
      RECT 11.000 20.400 11.160 22.320 ;
      RECT 13.760 20.400 13.920 22.320 ;
      RECT 14.280 20.400 14.440 21.290 ;
      RECT 17.040 20.400 17.200 21.290 ;
      RECT 17.560 20.400 17.720 20.600 ;
      RECT 20.320 20.400 20.480 20.600 ;
      RECT 23.080 20.400 23.240 20.600 ;
      RECT 25.810 20.400 25.970 21.060 ;
      RECT 4.100 20.595 4.260 22.520 ;
      RECT 18.940 20.595 19.100 20.800 ;
      RECT 9.530 20.745 9.870 21.035 ;
      RECT 12.290 20.745 12.630 21.035 ;
      RECT 15.570 20.745 15.910 21.035 ;
      RECT 17.830 20.800 22.970 21.060 ;
      RECT 23.350 20.800 24.350 21.060 ;
      RECT 24.980 20.800 25.810 21.060 ;
      RECT 9.620 21.035 9.780 22.520 ;
      RECT 12.380 21.035 12.540 22.320 ;
      RECT 15.660 21.035 15.820 21.290 ;
      RECT 23.720 21.060 23.980 23.300 ;
      RECT 14.550 21.490 15.550 21.750 ;
      RECT 15.930 21.490 16.930 21.750 ;
      RECT 14.920 21.750 15.180 23.300 ;
      RECT 16.300 21.750 16.560 23.300 ;
      RECT 1.370 22.520 2.360 22.780 ;
      RECT 2.990 22.520 8.130 22.780 ;
      RECT 8.510 22.520 13.650 22.780 ;
      RECT 1.370 23.500 1.530 25.130 ;
      RECT 2.200 23.500 2.360 25.130 ;
      RECT 2.360 23.500 2.970 24.930 ;
      RECT 5.580 23.500 5.980 24.930 ;
      RECT 8.680 23.500 8.840 23.945 ;
      RECT 11.540 23.500 11.940 24.930 ;
      RECT 14.640 23.500 14.800 24.385 ;
      RECT 17.500 23.500 17.900 24.930 ;
      RECT 20.600 23.500 20.760 24.930 ;
      RECT 23.460 23.500 23.860 24.930 ;
      RECT 26.560 23.500 26.720 24.385 ;
      RECT 29.420 23.500 29.820 24.930 ;
      RECT 32.520 23.500 32.680 23.945 ;
      RECT 35.380 23.500 35.780 24.930 ;
      RECT 38.390 23.500 39.000 24.930 ;
      RECT 39.000 23.500 39.160 25.130 ;
      RECT 39.830 23.500 39.990 25.130 ;
      RECT 20.510 23.505 20.600 23.795 ;
      RECT 20.760 23.505 20.850 23.795 ;
      RECT 8.590 23.945 8.930 24.235 ;
      RECT 32.430 23.945 32.770 24.235 ;
      RECT 8.680 24.235 8.840 24.930 ;
      RECT 32.520 24.235 32.680 24.930 ;
      RECT 14.550 24.385 14.890 24.675 ;
      RECT 26.470 24.385 26.810 24.675 ;
      RECT 14.640 24.675 14.800 24.930 ;
      RECT 26.560 24.675 26.720 24.930 ;
      RECT 1.370 25.130 2.360 25.390 ;
      RECT 2.990 25.130 5.590 25.390 ;
      RECT 5.970 25.130 8.570 25.390 ;
      RECT 8.950 25.130 11.550 25.390 ;
      RECT 11.930 25.130 14.530 25.390 ;
      RECT 14.910 25.130 17.510 25.390 ;
      RECT 17.890 25.130 20.490 25.390 ;
      RECT 20.870 25.130 23.470 25.390 ;
      RECT 23.850 25.130 26.450 25.390 ;
      RECT 26.830 25.130 29.430 25.390 ;
      RECT 29.810 25.130 32.410 25.390 ;
      RECT 32.790 25.130 35.390 25.390 ;
      RECT 35.770 25.130 38.370 25.390 ;
      RECT 39.000 25.130 39.990 25.390 ;
      RECT 4.160 25.390 4.420 26.350 ;
      RECT 7.140 25.390 7.400 26.790 ;
      RECT 10.120 25.390 10.380 26.350 ;
      RECT 13.100 25.390 13.360 26.790 ;
      RECT 16.080 25.390 16.340 26.350 ;
      RECT 19.060 25.390 19.320 26.790 ;
      RECT 22.040 25.390 22.300 26.350 ;
      RECT 25.020 25.390 25.280 26.790 ;
      RECT 28.000 25.390 28.260 26.790 ;
      RECT 30.980 25.390 31.240 26.350 ;
      RECT 33.960 25.390 34.220 26.790 ;
      RECT 36.940 25.390 37.200 26.350 ;
      RECT 0.770 25.610 1.030 27.010 ;
      RECT 40.490 25.610 40.750 27.010 ;
      RECT 0.020 27.010 41.240 27.270 ;
      RECT 0.770 27.270 1.030 27.290 ;
      RECT 40.490 27.270 40.750 27.290 ;
    LAYER Metal2 ;
      RECT 6.960 0.990 22.430 1.190 ;
      RECT 2.520 1.430 6.600 1.630 ;
      RECT 17.270 1.870 18.850 2.070 ;
      RECT 12.070 2.750 13.650 2.950 ;
      RECT 21.880 3.250 22.680 3.450 ;
      RECT 20.780 3.690 35.190 3.890 ;
      RECT 28.770 4.130 39.270 4.330 ;
      RECT 24.170 5.630 28.550 5.830 ;
      RECT 28.770 6.070 32.630 6.270 ;
      RECT 20.780 6.570 31.110 6.770 ;
      RECT 22.130 7.010 39.270 7.210 ;
      RECT 24.170 8.950 37.230 9.150 ;
      RECT 28.250 9.390 33.150 9.590 ;
      RECT 26.480 9.890 27.280 10.090 ;
      RECT 26.210 10.330 29.070 10.530 ;
      RECT 20.780 10.770 35.190 10.970 ;
      RECT 22.130 11.210 39.270 11.410 ;
      RECT 2.520 12.270 10.400 12.470 ;
      RECT 12.070 12.270 16.580 12.470 ;
      RECT 18.300 12.270 19.100 12.470 ;
      RECT 28.520 12.270 29.320 12.470 ;
      RECT 4.160 12.710 4.960 12.910 ;
      RECT 6.300 12.710 13.380 12.910 ;
      RECT 7.440 13.150 37.230 13.350 ;
      RECT 9.720 13.590 21.930 13.790 ;
      RECT 10.470 14.030 11.270 14.230 ;
      RECT 13.350 14.030 17.570 14.230 ;
      RECT 4.030 14.530 16.580 14.730 ;
      RECT 19.730 14.530 27.030 14.730 ;
      RECT 9.550 14.970 18.850 15.170 ;
      RECT 14.210 15.410 25.550 15.610 ;
      RECT 2.650 15.850 26.900 16.050 ;
      RECT 14.900 17.230 23.480 17.430 ;
      RECT 16.280 17.670 24.860 17.870 ;
      RECT 13.690 18.170 20.830 18.370 ;
      RECT 2.650 18.970 26.040 19.170 ;
      RECT 14.210 19.410 29.070 19.610 ;
      RECT 16.970 19.850 21.080 20.050 ;
      RECT 4.030 20.350 10.400 20.550 ;
      RECT 18.870 20.350 21.930 20.550 ;
      RECT 24.390 20.350 27.030 20.550 ;
      RECT 9.550 20.790 13.380 20.990 ;
      RECT 15.590 20.790 20.600 20.990 ;
      RECT 5.820 23.050 15.200 23.250 ;
      RECT 21.630 23.050 24.000 23.250 ;
      RECT 20.165 23.550 20.965 23.750 ;
      RECT 8.610 23.990 32.750 24.190 ;
      RECT 2.650 24.430 38.710 24.630 ;
      RECT 0.750 25.660 40.770 25.860 ;
      RECT 4.140 26.100 37.220 26.300 ;
      RECT 7.120 26.540 34.240 26.740 ;
    LAYER Metal3 ;
      RECT 20.830 0.500 21.030 25.910 ;
      RECT 5.870 0.940 6.070 23.300 ;
      RECT 22.180 0.940 22.380 15.660 ;
      RECT 4.460 1.380 4.660 12.960 ;
      RECT 13.740 1.380 13.940 24.680 ;
      RECT 10.630 1.820 10.830 14.280 ;
      RECT 26.780 3.200 26.980 20.600 ;
      RECT 28.820 4.080 29.020 24.240 ;
      RECT 28.300 5.580 28.500 13.400 ;
      RECT 10.150 12.220 10.350 26.350 ;
      RECT 16.330 12.220 16.530 17.920 ;
      RECT 18.600 12.220 18.800 17.480 ;
      RECT 13.130 12.660 13.330 26.790 ;
      RECT 21.680 13.540 21.880 23.300 ;
      RECT 20.350 20.740 20.550 23.800 ;
  END
END nemora_cosine

END LIBRARY
