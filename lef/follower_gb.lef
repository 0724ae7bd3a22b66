VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO follower_gb
  CLASS BLOCK ;
  FOREIGN follower_gb ;
  ORIGIN 1.195 0.595 ;
  SIZE 38.710 BY 8.695 ;
  SYMMETRY X Y ;
  PIN in
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 20.000000 ;
    PORT
      LAYER met1 ;
        RECT 0.495 6.050 6.905 6.340 ;
        RECT 3.555 6.340 3.845 7.340 ;
        RECT 3.540 7.020 3.860 7.340 ;
      LAYER met2 ;
        RECT 3.540 7.020 3.860 7.340 ;
    END
  END in
  PIN out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 11.200000 ;
    PORT
      LAYER met1 ;
        RECT 0.040 1.135 0.360 1.455 ;
        RECT 0.055 1.135 0.345 2.055 ;
        RECT 2.840 1.135 3.160 1.455 ;
        RECT 2.855 1.135 3.145 2.055 ;
        RECT 5.640 1.135 5.960 1.455 ;
        RECT 5.655 1.135 5.945 2.055 ;
        RECT 13.760 1.135 14.080 1.455 ;
        RECT 13.775 1.135 14.065 2.055 ;
        RECT 20.360 1.135 20.680 1.455 ;
        RECT 20.375 1.135 20.665 2.055 ;
        RECT 23.660 1.135 23.980 1.455 ;
        RECT 23.675 1.135 23.965 2.055 ;
        RECT 30.260 1.135 30.580 1.455 ;
        RECT 30.275 1.135 30.565 2.055 ;
        RECT 0.055 2.055 0.345 5.585 ;
        RECT 2.855 2.055 3.145 5.585 ;
        RECT 5.655 2.055 5.945 5.585 ;
        RECT 13.775 2.055 14.065 5.585 ;
        RECT 20.375 2.055 20.665 5.585 ;
        RECT 23.675 2.055 23.965 5.585 ;
        RECT 30.275 2.055 30.565 5.585 ;
      LAYER met2 ;
        RECT 0.040 1.135 30.580 1.455 ;
    END
  END out
  PIN bn
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 48.000000 ;
    ANTENNADIFFAREA 3.200000 ;
    PORT
      LAYER met1 ;
        RECT 17.060 0.165 17.380 0.485 ;
        RECT 17.075 0.165 17.365 2.055 ;
        RECT 26.960 0.165 27.280 0.485 ;
        RECT 26.975 0.165 27.265 2.055 ;
        RECT 17.075 2.055 17.365 5.585 ;
        RECT 26.975 2.055 27.265 5.585 ;
        RECT 14.255 6.050 15.985 6.340 ;
        RECT 17.555 6.050 19.285 6.340 ;
        RECT 20.855 6.050 22.585 6.340 ;
        RECT 24.155 6.050 25.885 6.340 ;
        RECT 27.455 6.050 29.185 6.340 ;
        RECT 30.755 6.050 32.485 6.340 ;
        RECT 14.975 6.340 15.265 6.855 ;
        RECT 18.275 6.340 18.565 6.855 ;
        RECT 21.575 6.340 21.865 6.855 ;
        RECT 24.875 6.340 25.165 6.855 ;
        RECT 28.175 6.340 28.465 6.855 ;
        RECT 31.475 6.340 31.765 6.855 ;
        RECT 14.960 6.535 15.280 6.855 ;
        RECT 18.260 6.535 18.580 6.855 ;
        RECT 21.560 6.535 21.880 6.855 ;
        RECT 24.860 6.535 25.180 6.855 ;
        RECT 28.160 6.535 28.480 6.855 ;
        RECT 31.460 6.535 31.780 6.855 ;
      LAYER met2 ;
        RECT 22.850 0.140 23.220 0.510 ;
        RECT 17.060 0.165 27.280 0.485 ;
        RECT 22.850 6.510 23.220 6.880 ;
        RECT 14.960 6.535 31.780 6.855 ;
      LAYER met3 ;
        RECT 22.850 0.140 23.220 6.880 ;
    END
  END bn
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    ANTENNADIFFAREA 4.800000 ;
    PORT
      LAYER met1 ;
        RECT 1.440 0.650 1.760 0.970 ;
        RECT 1.455 0.650 1.745 2.055 ;
        RECT 4.240 0.650 4.560 0.970 ;
        RECT 4.255 0.650 4.545 2.055 ;
        RECT 7.040 0.650 7.360 0.970 ;
        RECT 7.055 0.650 7.345 2.055 ;
        RECT 1.455 2.055 1.745 5.585 ;
        RECT 4.255 2.055 4.545 5.585 ;
        RECT 7.055 2.055 7.345 5.585 ;
      LAYER met2 ;
        RECT 1.440 0.650 7.360 0.970 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    ANTENNAGATEAREA 16.000000 ;
    ANTENNADIFFAREA 16.000000 ;
    PORT
      LAYER met1 ;
        RECT -0.950 -0.350 8.350 -0.060 ;
        RECT -0.950 -0.350 -0.660 7.855 ;
        RECT 8.060 -0.350 8.350 7.855 ;
        RECT 9.470 -0.350 37.270 -0.060 ;
        RECT 9.470 -0.350 9.760 7.855 ;
        RECT 36.980 -0.350 37.270 7.855 ;
        RECT 8.060 -0.205 8.350 0.970 ;
        RECT 10.475 -0.205 10.765 0.970 ;
        RECT 8.045 0.650 8.365 0.970 ;
        RECT 10.460 0.650 10.780 0.970 ;
        RECT 10.475 0.650 10.765 0.970 ;
        RECT 10.475 0.650 10.765 2.055 ;
        RECT 12.860 0.650 13.180 0.970 ;
        RECT 12.875 0.650 13.165 2.055 ;
        RECT 16.160 0.650 16.480 0.970 ;
        RECT 16.175 0.650 16.465 2.055 ;
        RECT 19.460 0.650 19.780 0.970 ;
        RECT 19.475 0.650 19.765 2.055 ;
        RECT 22.760 0.650 23.080 0.970 ;
        RECT 22.775 0.650 23.065 2.055 ;
        RECT 26.060 0.650 26.380 0.970 ;
        RECT 26.075 0.650 26.365 2.055 ;
        RECT 29.360 0.650 29.680 0.970 ;
        RECT 29.375 0.650 29.665 2.055 ;
        RECT 32.660 0.650 32.980 0.970 ;
        RECT 32.675 0.650 32.965 2.055 ;
        RECT 33.560 0.650 33.880 0.970 ;
        RECT 33.575 0.650 33.865 2.055 ;
        RECT 35.960 0.650 36.280 0.970 ;
        RECT 35.975 0.650 36.265 2.055 ;
        RECT 10.475 2.055 10.765 5.585 ;
        RECT 12.875 2.055 13.165 5.585 ;
        RECT 16.175 2.055 16.465 5.585 ;
        RECT 19.475 2.055 19.765 5.585 ;
        RECT 22.775 2.055 23.065 5.585 ;
        RECT 26.075 2.055 26.365 5.585 ;
        RECT 29.375 2.055 29.665 5.585 ;
        RECT 32.675 2.055 32.965 5.585 ;
        RECT 33.575 2.055 33.865 5.585 ;
        RECT 35.975 2.055 36.265 5.585 ;
        RECT 10.955 6.050 12.685 6.340 ;
        RECT 34.055 6.050 35.785 6.340 ;
        RECT 11.675 6.340 11.965 7.340 ;
        RECT 34.775 6.340 35.065 7.340 ;
        RECT 11.660 7.020 11.980 7.340 ;
        RECT 11.675 7.020 11.965 7.340 ;
        RECT 11.675 7.020 11.965 7.710 ;
        RECT 34.760 7.020 35.080 7.340 ;
        RECT -0.950 7.565 8.350 7.855 ;
        RECT 9.470 7.565 37.270 7.855 ;
      LAYER met2 ;
        RECT 20.840 0.625 21.210 0.995 ;
        RECT 8.045 0.650 36.280 0.970 ;
        RECT 20.840 6.995 21.210 7.365 ;
        RECT 11.660 7.020 35.080 7.340 ;
      LAYER met3 ;
        RECT 20.840 0.625 21.210 7.365 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT -0.970 -0.370 8.370 -0.040 ;
      RECT -0.970 -0.370 -0.640 7.875 ;
      RECT 8.040 -0.370 8.370 7.875 ;
      RECT 9.450 -0.370 37.290 -0.040 ;
      RECT 9.450 -0.370 9.780 7.875 ;
      RECT 36.960 -0.370 37.290 7.875 ;
      RECT 0.035 2.035 0.365 5.605 ;
      RECT 1.435 2.035 1.765 5.605 ;
      RECT 2.835 2.035 3.165 5.605 ;
      RECT 4.235 2.035 4.565 5.605 ;
      RECT 5.635 2.035 5.965 5.605 ;
      RECT 7.035 2.035 7.365 5.605 ;
      RECT 10.455 2.035 10.785 5.605 ;
      RECT 12.855 2.035 13.185 5.605 ;
      RECT 13.755 2.035 14.085 5.605 ;
      RECT 16.155 2.035 16.485 5.605 ;
      RECT 17.055 2.035 17.385 5.605 ;
      RECT 19.455 2.035 19.785 5.605 ;
      RECT 20.355 2.035 20.685 5.605 ;
      RECT 22.755 2.035 23.085 5.605 ;
      RECT 23.655 2.035 23.985 5.605 ;
      RECT 26.055 2.035 26.385 5.605 ;
      RECT 26.955 2.035 27.285 5.605 ;
      RECT 29.355 2.035 29.685 5.605 ;
      RECT 30.255 2.035 30.585 5.605 ;
      RECT 32.655 2.035 32.985 5.605 ;
      RECT 33.555 2.035 33.885 5.605 ;
      RECT 35.955 2.035 36.285 5.605 ;
      RECT 0.475 6.030 6.925 6.360 ;
      RECT 10.935 6.030 12.705 6.360 ;
      RECT 14.235 6.030 16.005 6.360 ;
      RECT 17.535 6.030 19.305 6.360 ;
      RECT 20.835 6.030 22.605 6.360 ;
      RECT 24.135 6.030 25.905 6.360 ;
      RECT 27.435 6.030 29.205 6.360 ;
      RECT 30.735 6.030 32.505 6.360 ;
      RECT 34.035 6.030 35.805 6.360 ;
      RECT -0.970 7.545 8.370 7.875 ;
      RECT 9.450 7.545 37.290 7.875 ;
  END
END follower_gb

END LIBRARY
