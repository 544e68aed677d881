# written by `nemora lef cosine` from build/gds/nemora_cosine.gds; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nemora_cosine
  CLASS BLOCK ;
  FOREIGN nemora_cosine 0.000 0.000 ;
  ORIGIN 0.030 0.030 ;
  SIZE 32.360 BY 27.135 ;
  SYMMETRY X Y ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 2.650 15.325 29.620 15.525 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0.750 0.550 31.550 0.750 ;
    END
  END vss
  PIN in_p
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.740 0.990 9.180 1.190 ;
    END
  END in_p
  PIN in_n
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.160 0.990 12.600 1.190 ;
    END
  END in_n
  PIN vc
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.040 0.990 4.620 1.190 ;
    END
  END vc
  PIN vdc
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 17.465 23.465 18.265 23.665 ;
    END
  END vdc
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.180 1.870 10.320 2.070 ;
    END
  END ibias
  PIN iout
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 25.655 2.370 26.455 2.570 ;
    END
  END iout
  OBS
    LAYER Metal1 ;
      RECT 0.770 0.000 1.030 0.020 ;
      RECT 31.270 0.000 31.530 0.020 ;
      RECT 0.020 0.020 32.280 0.280 ;
      RECT 0.020 0.280 0.280 26.795 ;
      RECT 0.770 0.280 1.030 0.800 ;
      RECT 31.270 0.280 31.530 0.800 ;
      RECT 32.020 0.280 32.280 27.055 ;
      RECT 1.400 0.500 1.660 2.390 ;
      RECT 3.680 0.500 3.940 2.390 ;
      RECT 5.960 0.500 6.220 2.390 ;
      RECT 7.100 0.500 7.360 2.390 ;
      RECT 10.520 0.500 10.780 2.390 ;
      RECT 13.940 0.500 14.200 2.390 ;
      RECT 2.060 0.940 2.320 9.490 ;
      RECT 4.340 0.940 4.600 9.490 ;
      RECT 7.760 0.940 8.020 11.440 ;
      RECT 8.900 0.940 9.160 11.440 ;
      RECT 11.180 0.940 11.440 11.440 ;
      RECT 12.320 0.940 12.580 11.440 ;
      RECT 2.540 1.380 2.800 2.390 ;
      RECT 4.820 1.380 5.080 2.390 ;
      RECT 8.240 1.380 8.500 2.390 ;
      RECT 9.380 1.380 9.640 2.390 ;
      RECT 11.660 1.380 11.920 2.390 ;
      RECT 12.800 1.380 13.060 2.390 ;
      RECT 3.200 1.820 3.460 11.040 ;
      RECT 5.480 1.820 5.740 11.040 ;
      RECT 6.620 1.820 6.880 11.040 ;
      RECT 10.040 1.820 10.300 11.040 ;
      RECT 14.870 2.320 15.030 2.765 ;
      RECT 15.700 2.320 15.860 4.485 ;
      RECT 16.220 2.320 16.380 2.325 ;
      RECT 19.490 2.320 19.650 2.765 ;
      RECT 22.640 2.320 23.040 4.285 ;
      RECT 26.030 2.320 26.190 4.285 ;
      RECT 26.550 2.320 26.710 2.765 ;
      RECT 29.820 2.320 29.980 3.205 ;
      RECT 30.340 2.320 30.500 4.485 ;
      RECT 31.170 2.320 31.330 3.170 ;
      RECT 16.130 2.325 16.470 2.615 ;
      RECT 25.940 2.325 26.030 2.615 ;
      RECT 26.190 2.325 26.280 2.615 ;
      RECT 0.920 2.390 1.680 2.550 ;
      RECT 2.520 2.390 2.820 2.550 ;
      RECT 3.660 2.390 3.960 2.550 ;
      RECT 4.800 2.390 5.100 2.550 ;
      RECT 5.940 2.390 6.240 2.550 ;
      RECT 7.080 2.390 7.380 2.550 ;
      RECT 8.220 2.390 8.520 2.550 ;
      RECT 9.360 2.390 9.660 2.550 ;
      RECT 10.500 2.390 10.800 2.550 ;
      RECT 11.640 2.390 11.940 2.550 ;
      RECT 12.780 2.390 13.080 2.550 ;
      RECT 13.460 2.390 14.220 2.550 ;
      RECT 0.920 2.550 1.180 9.600 ;
      RECT 13.460 2.550 13.720 11.550 ;
      RECT 16.220 2.615 16.380 4.745 ;
      RECT 14.780 2.765 15.120 3.055 ;
      RECT 19.400 2.765 19.740 3.055 ;
      RECT 26.460 2.765 26.800 3.055 ;
      RECT 14.870 3.055 15.030 4.485 ;
      RECT 19.490 3.055 19.650 4.285 ;
      RECT 26.550 3.055 26.710 4.285 ;
      RECT 31.170 3.170 32.020 3.430 ;
      RECT 29.730 3.205 30.070 3.495 ;
      RECT 31.170 3.430 31.330 4.745 ;
      RECT 29.820 3.495 29.980 4.745 ;
      RECT 14.870 4.485 15.860 4.745 ;
      RECT 16.380 4.485 19.380 4.745 ;
      RECT 19.760 4.485 22.650 4.745 ;
      RECT 23.030 4.485 25.920 4.745 ;
      RECT 26.820 4.485 29.820 4.745 ;
      RECT 30.340 4.485 31.170 4.745 ;
      RECT 21.075 4.745 21.335 5.265 ;
      RECT 24.345 4.745 24.605 5.705 ;
      RECT 14.870 5.905 15.030 8.070 ;
      RECT 15.700 5.905 15.860 8.070 ;
      RECT 16.220 5.905 16.380 6.350 ;
      RECT 19.370 5.905 19.770 7.870 ;
      RECT 22.760 5.905 22.920 7.870 ;
      RECT 23.280 5.905 23.440 7.870 ;
      RECT 26.430 5.905 26.830 7.870 ;
      RECT 29.820 5.905 29.980 6.350 ;
      RECT 30.340 5.905 30.500 8.070 ;
      RECT 31.170 5.905 31.330 6.760 ;
      RECT 14.780 5.910 14.870 6.200 ;
      RECT 15.030 5.910 15.120 6.200 ;
      RECT 22.670 5.910 22.760 6.200 ;
      RECT 22.920 5.910 23.010 6.200 ;
      RECT 23.190 5.910 23.280 6.200 ;
      RECT 23.440 5.910 23.530 6.200 ;
      RECT 16.130 6.350 16.470 6.640 ;
      RECT 29.730 6.350 30.070 6.640 ;
      RECT 16.220 6.640 16.380 7.870 ;
      RECT 29.820 6.640 29.980 7.870 ;
      RECT 31.170 6.760 32.020 7.020 ;
      RECT 31.170 7.020 31.330 8.330 ;
      RECT 14.870 8.070 15.860 8.330 ;
      RECT 16.490 8.070 19.380 8.330 ;
      RECT 19.760 8.070 22.650 8.330 ;
      RECT 23.550 8.070 26.440 8.330 ;
      RECT 26.820 8.070 29.710 8.330 ;
      RECT 30.340 8.070 31.170 8.330 ;
      RECT 17.805 8.330 18.065 8.850 ;
      RECT 21.075 8.330 21.335 9.290 ;
      RECT 24.865 8.330 25.125 9.290 ;
      RECT 28.135 8.330 28.395 8.850 ;
      RECT 14.870 9.490 15.030 11.655 ;
      RECT 15.700 9.490 15.860 11.655 ;
      RECT 15.860 9.490 16.470 11.455 ;
      RECT 19.490 9.490 19.650 9.495 ;
      RECT 20.010 9.490 20.170 9.935 ;
      RECT 23.160 9.490 23.560 11.455 ;
      RECT 26.550 9.490 26.710 10.375 ;
      RECT 29.820 9.490 29.980 9.495 ;
      RECT 30.340 9.490 30.500 11.655 ;
      RECT 31.170 9.490 31.330 10.340 ;
      RECT 19.400 9.495 19.740 9.785 ;
      RECT 29.730 9.495 30.070 9.785 ;
      RECT 0.920 9.600 1.680 9.760 ;
      RECT 2.520 9.600 2.820 9.760 ;
      RECT 4.800 9.600 5.100 9.760 ;
      RECT 2.540 9.760 2.800 12.435 ;
      RECT 4.820 9.760 5.080 12.875 ;
      RECT 19.490 9.785 19.650 11.915 ;
      RECT 29.820 9.785 29.980 11.915 ;
      RECT 19.920 9.935 20.260 10.225 ;
      RECT 20.010 10.225 20.170 11.455 ;
      RECT 31.170 10.340 32.020 10.600 ;
      RECT 26.460 10.375 26.800 10.665 ;
      RECT 31.170 10.600 31.330 11.915 ;
      RECT 26.550 10.665 26.710 11.455 ;
      RECT 3.660 11.150 3.960 11.310 ;
      RECT 5.940 11.150 6.240 11.310 ;
      RECT 7.080 11.150 7.380 11.310 ;
      RECT 10.500 11.150 10.800 11.310 ;
      RECT 3.680 11.310 3.940 12.875 ;
      RECT 5.960 11.310 6.220 13.315 ;
      RECT 7.100 11.310 7.360 13.755 ;
      RECT 10.520 11.310 10.780 12.435 ;
      RECT 8.220 11.550 8.520 11.710 ;
      RECT 9.360 11.550 9.660 11.710 ;
      RECT 11.640 11.550 11.940 11.710 ;
      RECT 12.780 11.550 13.080 11.710 ;
      RECT 13.460 11.550 14.220 11.710 ;
      RECT 14.870 11.655 15.860 11.915 ;
      RECT 16.490 11.655 19.490 11.915 ;
      RECT 20.280 11.655 23.170 11.915 ;
      RECT 23.550 11.655 26.440 11.915 ;
      RECT 26.820 11.655 29.820 11.915 ;
      RECT 30.340 11.655 31.170 11.915 ;
      RECT 8.240 11.710 8.500 13.755 ;
      RECT 9.380 11.710 9.640 12.435 ;
      RECT 11.660 11.710 11.920 12.435 ;
      RECT 12.800 11.710 13.060 12.435 ;
      RECT 21.595 11.915 21.855 12.435 ;
      RECT 24.865 11.915 25.125 12.435 ;
      RECT 1.370 13.955 1.530 16.645 ;
      RECT 2.200 13.955 2.360 16.645 ;
      RECT 2.360 13.955 2.970 16.445 ;
      RECT 4.270 13.955 4.430 14.400 ;
      RECT 5.820 13.955 5.980 15.280 ;
      RECT 7.370 13.955 7.530 14.400 ;
      RECT 8.920 13.955 9.080 15.280 ;
      RECT 10.470 13.955 10.630 13.960 ;
      RECT 12.020 13.955 12.180 15.280 ;
      RECT 13.570 13.955 13.730 16.445 ;
      RECT 15.120 13.955 15.280 15.280 ;
      RECT 15.640 13.955 15.800 14.840 ;
      RECT 17.070 13.955 17.470 16.445 ;
      RECT 18.740 13.955 18.900 15.280 ;
      RECT 20.170 13.955 20.570 16.445 ;
      RECT 21.840 13.955 22.000 16.445 ;
      RECT 23.270 13.955 23.670 16.445 ;
      RECT 24.940 13.955 25.100 15.280 ;
      RECT 26.370 13.955 26.770 16.445 ;
      RECT 28.040 13.955 28.200 14.840 ;
      RECT 28.560 13.955 28.720 16.645 ;
      RECT 29.390 13.955 29.550 15.280 ;
      RECT 10.380 13.960 10.720 14.250 ;
      RECT 13.480 13.960 13.570 14.250 ;
      RECT 13.730 13.960 13.820 14.250 ;
      RECT 21.750 13.960 21.840 14.250 ;
      RECT 22.000 13.960 22.090 14.250 ;
      RECT 10.470 14.250 10.630 16.645 ;
      RECT 4.180 14.400 4.520 14.690 ;
      RECT 7.280 14.400 7.620 14.690 ;
      RECT 4.270 14.690 4.430 16.645 ;
      RECT 7.370 14.690 7.530 16.445 ;
      RECT 15.550 14.840 15.890 15.130 ;
      RECT 27.950 14.840 28.290 15.130 ;
      RECT 15.640 15.130 15.800 16.445 ;
      RECT 28.040 15.130 28.200 16.445 ;
      RECT 5.730 15.280 6.070 15.570 ;
      RECT 8.830 15.280 9.170 15.570 ;
      RECT 11.930 15.280 12.270 15.570 ;
      RECT 15.030 15.280 15.370 15.570 ;
      RECT 18.650 15.280 18.990 15.570 ;
      RECT 24.850 15.280 25.190 15.570 ;
      RECT 29.300 15.280 29.640 15.570 ;
      RECT 5.820 15.570 5.980 16.445 ;
      RECT 8.920 15.570 9.080 16.445 ;
      RECT 12.020 15.570 12.180 16.445 ;
      RECT 15.120 15.570 15.280 16.445 ;
      RECT 18.740 15.570 18.900 16.445 ;
      RECT 24.940 15.570 25.100 16.445 ;
      RECT 29.390 15.570 29.550 16.905 ;
      RECT 1.370 16.645 2.360 16.905 ;
      RECT 2.990 16.645 8.810 16.905 ;
      RECT 9.190 16.645 15.010 16.905 ;
      RECT 15.910 16.645 17.080 16.905 ;
      RECT 17.460 16.645 18.630 16.905 ;
      RECT 19.010 16.645 20.180 16.905 ;
      RECT 20.560 16.645 21.730 16.905 ;
      RECT 22.110 16.645 23.280 16.905 ;
      RECT 23.660 16.645 24.830 16.905 ;
      RECT 25.210 16.645 26.380 16.905 ;
      RECT 26.760 16.645 27.930 16.905 ;
      RECT 28.560 16.645 29.390 16.905 ;
      RECT 16.365 16.905 16.625 17.425 ;
      RECT 17.915 16.905 18.175 17.865 ;
      RECT 19.465 16.905 19.725 17.865 ;
      RECT 21.015 16.905 21.275 17.425 ;
      RECT 22.565 16.905 22.825 17.865 ;
      RECT 24.115 16.905 24.375 17.425 ;
      RECT 25.665 16.905 25.925 17.425 ;
      RECT 27.215 16.905 27.475 17.865 ;
      RECT 15.950 18.070 16.290 18.235 ;
      RECT 1.420 18.235 30.820 18.495 ;
      RECT 2.670 18.865 2.930 19.805 ;
      RECT 5.770 18.865 6.030 19.905 ;
      RECT 8.870 18.865 9.130 19.905 ;
      RECT 11.970 18.865 12.230 19.905 ;
      RECT 15.070 18.865 15.330 19.905 ;
      RECT 18.970 18.865 19.230 19.905 ;
      RECT 21.730 18.865 21.990 19.905 ;
      RECT 24.490 18.865 24.750 19.905 ;
      RECT 27.220 18.865 27.480 19.905 ;
      RECT 15.590 19.305 15.850 19.905 ;
      RECT 1.370 19.805 1.530 22.495 ;
      RECT 2.200 19.805 2.360 22.495 ;
      RECT 2.360 19.805 2.970 22.295 ;
      RECT 4.270 19.805 4.430 19.810 ;
      RECT 7.370 19.805 7.530 22.295 ;
      RECT 10.470 19.805 10.630 19.810 ;
      RECT 13.570 19.805 13.730 22.295 ;
      RECT 17.070 19.805 17.230 20.765 ;
      RECT 18.500 19.805 18.660 20.250 ;
      RECT 20.400 19.805 20.560 19.810 ;
      RECT 23.160 19.805 23.320 20.105 ;
      RECT 25.920 19.805 26.080 20.105 ;
      RECT 26.440 19.805 26.600 20.305 ;
      RECT 4.180 19.810 4.520 20.100 ;
      RECT 7.280 19.810 7.370 20.100 ;
      RECT 7.530 19.810 7.620 20.100 ;
      RECT 10.380 19.810 10.720 20.100 ;
      RECT 13.480 19.810 13.570 20.100 ;
      RECT 13.730 19.810 13.820 20.100 ;
      RECT 16.980 19.810 17.070 20.100 ;
      RECT 17.230 19.810 17.320 20.100 ;
      RECT 20.310 19.810 20.650 20.100 ;
      RECT 23.070 19.810 23.160 20.100 ;
      RECT 23.320 19.810 23.410 20.100 ;
      RECT 25.830 19.810 25.920 20.100 ;
      RECT 26.080 19.810 26.170 20.100 ;
      RECT 5.820 19.905 5.980 22.295 ;
      RECT 8.920 19.905 9.080 22.295 ;
      RECT 12.020 19.905 12.180 22.295 ;
      RECT 15.120 19.905 15.280 22.295 ;
      RECT 15.640 19.905 15.800 20.765 ;
      RECT 19.020 19.905 19.180 20.105 ;
      RECT 21.780 19.905 21.940 20.105 ;
      RECT 24.540 19.905 24.700 20.105 ;
      RECT 27.270 19.905 27.430 20.565 ;
      RECT 4.270 20.100 4.430 22.495 ;
      RECT 10.470 20.100 10.630 22.495 ;
      RECT 20.400 20.100 20.560 20.305 ;
      RECT 18.410 20.250 18.750 20.540 ;
      RECT 19.290 20.305 24.430 20.565 ;
      RECT 24.810 20.305 25.810 20.565 ;
      RECT 26.440 20.305 27.270 20.565 ;
      RECT 18.500 20.540 18.660 20.765 ;
      RECT 25.180 20.565 25.440 23.715 ;
      RECT 15.910 20.965 16.960 21.225 ;
      RECT 17.340 20.965 18.390 21.225 ;
      RECT 16.305 21.225 16.565 23.715 ;
      RECT 17.735 21.225 17.995 23.715 ;
      RECT 1.370 22.495 2.360 22.755 ;
      RECT 2.990 22.495 8.810 22.755 ;
      RECT 9.190 22.495 15.010 22.755 ;
      RECT 2.670 22.975 2.930 23.915 ;
      RECT 11.550 22.975 11.810 24.015 ;
      RECT 20.430 22.975 20.690 24.015 ;
      RECT 29.310 22.975 29.570 23.915 ;
      RECT 1.370 23.915 1.530 24.915 ;
      RECT 2.200 23.915 2.360 24.915 ;
      RECT 2.360 23.915 2.970 24.715 ;
      RECT 4.820 23.915 5.220 24.715 ;
      RECT 7.160 23.915 7.320 24.360 ;
      RECT 9.260 23.915 9.660 24.715 ;
      RECT 13.700 23.915 14.100 24.715 ;
      RECT 16.040 23.915 16.200 24.715 ;
      RECT 18.140 23.915 18.540 24.715 ;
      RECT 22.580 23.915 22.980 24.715 ;
      RECT 24.920 23.915 25.080 24.360 ;
      RECT 27.020 23.915 27.420 24.715 ;
      RECT 29.270 23.915 29.880 24.715 ;
      RECT 29.880 23.915 30.040 24.915 ;
      RECT 30.710 23.915 30.870 25.175 ;
      RECT 15.950 23.920 16.040 24.210 ;
      RECT 16.200 23.920 16.290 24.210 ;
      RECT 11.600 24.015 11.760 24.715 ;
      RECT 20.480 24.015 20.640 24.715 ;
      RECT 7.070 24.360 7.410 24.650 ;
      RECT 24.830 24.360 25.170 24.650 ;
      RECT 7.160 24.650 7.320 24.715 ;
      RECT 24.920 24.650 25.080 24.715 ;
      RECT 1.370 24.915 2.360 25.175 ;
      RECT 2.990 24.915 4.830 25.175 ;
      RECT 5.210 24.915 7.050 25.175 ;
      RECT 7.430 24.915 9.270 25.175 ;
      RECT 9.650 24.915 11.490 25.175 ;
      RECT 11.870 24.915 13.710 25.175 ;
      RECT 14.090 24.915 15.930 25.175 ;
      RECT 16.310 24.915 18.150 25.175 ;
      RECT 18.530 24.915 20.370 25.175 ;
      RECT 20.750 24.915 22.590 25.175 ;
      RECT 22.970 24.915 24.810 25.175 ;
      RECT 25.190 24.915 27.030 25.175 ;
      RECT 27.410 24.915 29.250 25.175 ;
      RECT 29.880 24.915 30.710 25.175 ;
      RECT 3.780 25.175 4.040 26.135 ;
      RECT 6.000 25.175 6.260 26.575 ;
      RECT 8.220 25.175 8.480 26.135 ;
      RECT 10.440 25.175 10.700 26.575 ;
      RECT 12.660 25.175 12.920 26.135 ;
      RECT 14.880 25.175 15.140 26.575 ;
      RECT 17.100 25.175 17.360 26.135 ;
      RECT 19.320 25.175 19.580 26.575 ;
      RECT 21.540 25.175 21.800 26.575 ;
      RECT 23.760 25.175 24.020 26.135 ;
      RECT 25.980 25.175 26.240 26.575 ;
      RECT 28.200 25.175 28.460 26.135 ;
      RECT 0.770 25.395 1.030 26.795 ;
      RECT 31.270 25.395 31.530 26.795 ;
      RECT 0.020 26.795 32.020 27.055 ;
      RECT 0.770 27.055 1.030 27.075 ;
      RECT 31.270 27.055 31.530 27.075 ;
    LAYER Metal2 ;
      RECT 2.520 1.430 5.100 1.630 ;
      RECT 8.220 1.430 9.660 1.630 ;
      RECT 11.640 1.430 13.080 1.630 ;
      RECT 16.150 2.370 25.145 2.570 ;
      RECT 14.800 2.810 26.780 3.010 ;
      RECT 21.575 3.250 30.050 3.450 ;
      RECT 21.055 5.015 25.145 5.215 ;
      RECT 21.575 5.455 24.625 5.655 ;
      RECT 14.800 5.955 23.510 6.155 ;
      RECT 16.150 6.395 30.050 6.595 ;
      RECT 17.785 8.600 28.415 8.800 ;
      RECT 21.055 9.040 25.145 9.240 ;
      RECT 19.420 9.540 21.875 9.740 ;
      RECT 24.845 9.540 30.050 9.740 ;
      RECT 19.940 9.980 26.150 10.180 ;
      RECT 14.800 10.420 26.780 10.620 ;
      RECT 2.520 12.185 8.500 12.385 ;
      RECT 9.360 12.185 11.940 12.385 ;
      RECT 12.780 12.185 16.645 12.385 ;
      RECT 21.325 12.185 22.125 12.385 ;
      RECT 24.595 12.185 25.395 12.385 ;
      RECT 3.410 12.625 4.210 12.825 ;
      RECT 4.800 12.625 13.800 12.825 ;
      RECT 5.940 13.065 23.390 13.265 ;
      RECT 6.590 13.505 7.390 13.705 ;
      RECT 8.220 13.505 18.195 13.705 ;
      RECT 10.400 14.005 16.645 14.205 ;
      RECT 21.770 14.005 26.150 14.205 ;
      RECT 4.200 14.445 18.195 14.645 ;
      RECT 15.570 14.885 28.270 15.085 ;
      RECT 16.345 17.175 25.945 17.375 ;
      RECT 17.895 17.615 27.495 17.815 ;
      RECT 15.280 18.115 16.270 18.315 ;
      RECT 2.650 18.915 27.500 19.115 ;
      RECT 15.570 19.355 21.875 19.555 ;
      RECT 4.200 19.855 8.500 20.055 ;
      RECT 10.400 19.855 13.800 20.055 ;
      RECT 16.750 19.855 17.550 20.055 ;
      RECT 20.330 19.855 23.390 20.055 ;
      RECT 25.600 19.855 26.400 20.055 ;
      RECT 14.800 20.295 18.730 20.495 ;
      RECT 2.650 23.025 29.590 23.225 ;
      RECT 4.320 23.465 16.585 23.665 ;
      RECT 23.090 23.465 25.460 23.665 ;
      RECT 15.970 23.965 17.300 24.165 ;
      RECT 7.090 24.405 25.150 24.605 ;
      RECT 0.750 25.445 31.550 25.645 ;
      RECT 3.760 25.885 28.480 26.085 ;
      RECT 5.980 26.325 26.260 26.525 ;
    LAYER Metal3 ;
      RECT 14.850 0.500 15.050 25.695 ;
      RECT 4.370 0.940 4.570 23.715 ;
      RECT 3.710 1.380 3.910 12.875 ;
      RECT 6.650 1.820 6.850 13.755 ;
      RECT 24.895 2.320 25.095 15.135 ;
      RECT 25.900 2.320 26.100 20.105 ;
      RECT 21.625 3.200 21.825 24.655 ;
      RECT 8.250 12.135 8.450 26.135 ;
      RECT 16.395 12.135 16.595 17.425 ;
      RECT 13.550 12.575 13.750 26.575 ;
      RECT 23.140 13.015 23.340 23.715 ;
      RECT 17.945 13.455 18.145 17.865 ;
      RECT 15.330 15.275 15.530 23.275 ;
      RECT 17.050 19.805 17.250 24.215 ;
  END
END nemora_cosine

END LIBRARY
