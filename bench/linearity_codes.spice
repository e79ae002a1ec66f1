* Code staircase of the linearity bench: one 0/1 select a cell, codes 0 to 255 in order.
* Written by python3 -m lawn.linearity stimulus; edit lawn/linearity.py, not this file.
* The staircase ends at 8.460000e-06 s.
vsel0 sel0 0 pwl(
+ 0.000000e+00 0 2.000000e-08 0 2.010000e-08 1 4.000000e-08 1 4.010000e-08 0 6.000000e-08 0 6.010000e-08 1 8.000000e-08 1
+ 8.010000e-08 0 1.000000e-07 0 1.001000e-07 1 1.200000e-07 1 1.201000e-07 0 1.400000e-07 0 1.401000e-07 1 1.600000e-07 1
+ 1.601000e-07 0 2.200000e-07 0 2.201000e-07 1 2.400000e-07 1 2.401000e-07 0 2.600000e-07 0 2.601000e-07 1 2.800000e-07 1
+ 2.801000e-07 0 3.000000e-07 0 3.001000e-07 1 3.200000e-07 1 3.201000e-07 0 3.400000e-07 0 3.401000e-07 1 3.600000e-07 1
+ 3.601000e-07 0 5.600000e-07 0 5.601000e-07 1 5.800000e-07 1 5.801000e-07 0 6.000000e-07 0 6.001000e-07 1 6.200000e-07 1
+ 6.201000e-07 0 6.400000e-07 0 6.401000e-07 1 6.600000e-07 1 6.601000e-07 0 6.800000e-07 0 6.801000e-07 1 7.000000e-07 1
+ 7.001000e-07 0 7.600000e-07 0 7.601000e-07 1 7.800000e-07 1 7.801000e-07 0 8.000000e-07 0 8.001000e-07 1 8.200000e-07 1
+ 8.201000e-07 0 8.400000e-07 0 8.401000e-07 1 8.600000e-07 1 8.601000e-07 0 8.800000e-07 0 8.801000e-07 1 9.000000e-07 1
+ 9.001000e-07 0 1.100000e-06 0 1.100100e-06 1 1.120000e-06 1 1.120100e-06 0 1.140000e-06 0 1.140100e-06 1 1.160000e-06 1
+ 1.160100e-06 0 1.180000e-06 0 1.180100e-06 1 1.200000e-06 1 1.200100e-06 0 1.220000e-06 0 1.220100e-06 1 1.240000e-06 1
+ 1.240100e-06 0 1.300000e-06 0 1.300100e-06 1 1.320000e-06 1 1.320100e-06 0 1.340000e-06 0 1.340100e-06 1 1.360000e-06 1
+ 1.360100e-06 0 1.380000e-06 0 1.380100e-06 1 1.400000e-06 1 1.400100e-06 0 1.420000e-06 0 1.420100e-06 1 1.440000e-06 1
+ 1.440100e-06 0 1.640000e-06 0 1.640100e-06 1 1.660000e-06 1 1.660100e-06 0 1.680000e-06 0 1.680100e-06 1 1.700000e-06 1
+ 1.700100e-06 0 1.720000e-06 0 1.720100e-06 1 1.740000e-06 1 1.740100e-06 0 1.760000e-06 0 1.760100e-06 1 1.780000e-06 1
+ 1.780100e-06 0 1.840000e-06 0 1.840100e-06 1 1.860000e-06 1 1.860100e-06 0 1.880000e-06 0 1.880100e-06 1 1.900000e-06 1
+ 1.900100e-06 0 1.920000e-06 0 1.920100e-06 1 1.940000e-06 1 1.940100e-06 0 1.960000e-06 0 1.960100e-06 1 1.980000e-06 1
+ 1.980100e-06 0 2.180000e-06 0 2.180100e-06 1 2.200000e-06 1 2.200100e-06 0 2.220000e-06 0 2.220100e-06 1 2.240000e-06 1
+ 2.240100e-06 0 2.260000e-06 0 2.260100e-06 1 2.280000e-06 1 2.280100e-06 0 2.300000e-06 0 2.300100e-06 1 2.320000e-06 1
+ 2.320100e-06 0 2.380000e-06 0 2.380100e-06 1 2.400000e-06 1 2.400100e-06 0 2.420000e-06 0 2.420100e-06 1 2.440000e-06 1
+ 2.440100e-06 0 2.460000e-06 0 2.460100e-06 1 2.480000e-06 1 2.480100e-06 0 2.500000e-06 0 2.500100e-06 1 2.520000e-06 1
+ 2.520100e-06 0 2.720000e-06 0 2.720100e-06 1 2.740000e-06 1 2.740100e-06 0 2.760000e-06 0 2.760100e-06 1 2.780000e-06 1
+ 2.780100e-06 0 2.800000e-06 0 2.800100e-06 1 2.820000e-06 1 2.820100e-06 0 2.840000e-06 0 2.840100e-06 1 2.860000e-06 1
+ 2.860100e-06 0 2.920000e-06 0 2.920100e-06 1 2.940000e-06 1 2.940100e-06 0 2.960000e-06 0 2.960100e-06 1 2.980000e-06 1
+ 2.980100e-06 0 3.000000e-06 0 3.000100e-06 1 3.020000e-06 1 3.020100e-06 0 3.040000e-06 0 3.040100e-06 1 3.060000e-06 1
+ 3.060100e-06 0 3.260000e-06 0 3.260100e-06 1 3.280000e-06 1 3.280100e-06 0 3.300000e-06 0 3.300100e-06 1 3.320000e-06 1
+ 3.320100e-06 0 3.340000e-06 0 3.340100e-06 1 3.360000e-06 1 3.360100e-06 0 3.380000e-06 0 3.380100e-06 1 3.400000e-06 1
+ 3.400100e-06 0 3.460000e-06 0 3.460100e-06 1 3.480000e-06 1 3.480100e-06 0 3.500000e-06 0 3.500100e-06 1 3.520000e-06 1
+ 3.520100e-06 0 3.540000e-06 0 3.540100e-06 1 3.560000e-06 1 3.560100e-06 0 3.580000e-06 0 3.580100e-06 1 3.600000e-06 1
+ 3.600100e-06 0 3.800000e-06 0 3.800100e-06 1 3.820000e-06 1 3.820100e-06 0 3.840000e-06 0 3.840100e-06 1 3.860000e-06 1
+ 3.860100e-06 0 3.880000e-06 0 3.880100e-06 1 3.900000e-06 1 3.900100e-06 0 3.920000e-06 0 3.920100e-06 1 3.940000e-06 1
+ 3.940100e-06 0 4.000000e-06 0 4.000100e-06 1 4.020000e-06 1 4.020100e-06 0 4.040000e-06 0 4.040100e-06 1 4.060000e-06 1
+ 4.060100e-06 0 4.080000e-06 0 4.080100e-06 1 4.100000e-06 1 4.100100e-06 0 4.120000e-06 0 4.120100e-06 1 4.140000e-06 1
+ 4.140100e-06 0 4.340000e-06 0 4.340100e-06 1 4.360000e-06 1 4.360100e-06 0 4.380000e-06 0 4.380100e-06 1 4.400000e-06 1
+ 4.400100e-06 0 4.420000e-06 0 4.420100e-06 1 4.440000e-06 1 4.440100e-06 0 4.460000e-06 0 4.460100e-06 1 4.480000e-06 1
+ 4.480100e-06 0 4.540000e-06 0 4.540100e-06 1 4.560000e-06 1 4.560100e-06 0 4.580000e-06 0 4.580100e-06 1 4.600000e-06 1
+ 4.600100e-06 0 4.620000e-06 0 4.620100e-06 1 4.640000e-06 1 4.640100e-06 0 4.660000e-06 0 4.660100e-06 1 4.680000e-06 1
+ 4.680100e-06 0 4.880000e-06 0 4.880100e-06 1 4.900000e-06 1 4.900100e-06 0 4.920000e-06 0 4.920100e-06 1 4.940000e-06 1
+ 4.940100e-06 0 4.960000e-06 0 4.960100e-06 1 4.980000e-06 1 4.980100e-06 0 5.000000e-06 0 5.000100e-06 1 5.020000e-06 1
+ 5.020100e-06 0 5.080000e-06 0 5.080100e-06 1 5.100000e-06 1 5.100100e-06 0 5.120000e-06 0 5.120100e-06 1 5.140000e-06 1
+ 5.140100e-06 0 5.160000e-06 0 5.160100e-06 1 5.180000e-06 1 5.180100e-06 0 5.200000e-06 0 5.200100e-06 1 5.220000e-06 1
+ 5.220100e-06 0 5.420000e-06 0 5.420100e-06 1 5.440000e-06 1 5.440100e-06 0 5.460000e-06 0 5.460100e-06 1 5.480000e-06 1
+ 5.480100e-06 0 5.500000e-06 0 5.500100e-06 1 5.520000e-06 1 5.520100e-06 0 5.540000e-06 0 5.540100e-06 1 5.560000e-06 1
+ 5.560100e-06 0 5.620000e-06 0 5.620100e-06 1 5.640000e-06 1 5.640100e-06 0 5.660000e-06 0 5.660100e-06 1 5.680000e-06 1
+ 5.680100e-06 0 5.700000e-06 0 5.700100e-06 1 5.720000e-06 1 5.720100e-06 0 5.740000e-06 0 5.740100e-06 1 5.760000e-06 1
+ 5.760100e-06 0 5.960000e-06 0 5.960100e-06 1 5.980000e-06 1 5.980100e-06 0 6.000000e-06 0 6.000100e-06 1 6.020000e-06 1
+ 6.020100e-06 0 6.040000e-06 0 6.040100e-06 1 6.060000e-06 1 6.060100e-06 0 6.080000e-06 0 6.080100e-06 1 6.100000e-06 1
+ 6.100100e-06 0 6.160000e-06 0 6.160100e-06 1 6.180000e-06 1 6.180100e-06 0 6.200000e-06 0 6.200100e-06 1 6.220000e-06 1
+ 6.220100e-06 0 6.240000e-06 0 6.240100e-06 1 6.260000e-06 1 6.260100e-06 0 6.280000e-06 0 6.280100e-06 1 6.300000e-06 1
+ 6.300100e-06 0 6.500000e-06 0 6.500100e-06 1 6.520000e-06 1 6.520100e-06 0 6.540000e-06 0 6.540100e-06 1 6.560000e-06 1
+ 6.560100e-06 0 6.580000e-06 0 6.580100e-06 1 6.600000e-06 1 6.600100e-06 0 6.620000e-06 0 6.620100e-06 1 6.640000e-06 1
+ 6.640100e-06 0 6.700000e-06 0 6.700100e-06 1 6.720000e-06 1 6.720100e-06 0 6.740000e-06 0 6.740100e-06 1 6.760000e-06 1
+ 6.760100e-06 0 6.780000e-06 0 6.780100e-06 1 6.800000e-06 1 6.800100e-06 0 6.820000e-06 0 6.820100e-06 1 6.840000e-06 1
+ 6.840100e-06 0 7.040000e-06 0 7.040100e-06 1 7.060000e-06 1 7.060100e-06 0 7.080000e-06 0 7.080100e-06 1 7.100000e-06 1
+ 7.100100e-06 0 7.120000e-06 0 7.120100e-06 1 7.140000e-06 1 7.140100e-06 0 7.160000e-06 0 7.160100e-06 1 7.180000e-06 1
+ 7.180100e-06 0 7.240000e-06 0 7.240100e-06 1 7.260000e-06 1 7.260100e-06 0 7.280000e-06 0 7.280100e-06 1 7.300000e-06 1
+ 7.300100e-06 0 7.320000e-06 0 7.320100e-06 1 7.340000e-06 1 7.340100e-06 0 7.360000e-06 0 7.360100e-06 1 7.380000e-06 1
+ 7.380100e-06 0 7.580000e-06 0 7.580100e-06 1 7.600000e-06 1 7.600100e-06 0 7.620000e-06 0 7.620100e-06 1 7.640000e-06 1
+ 7.640100e-06 0 7.660000e-06 0 7.660100e-06 1 7.680000e-06 1 7.680100e-06 0 7.700000e-06 0 7.700100e-06 1 7.720000e-06 1
+ 7.720100e-06 0 7.780000e-06 0 7.780100e-06 1 7.800000e-06 1 7.800100e-06 0 7.820000e-06 0 7.820100e-06 1 7.840000e-06 1
+ 7.840100e-06 0 7.860000e-06 0 7.860100e-06 1 7.880000e-06 1 7.880100e-06 0 7.900000e-06 0 7.900100e-06 1 7.920000e-06 1
+ 7.920100e-06 0 8.120000e-06 0 8.120100e-06 1 8.140000e-06 1 8.140100e-06 0 8.160000e-06 0 8.160100e-06 1 8.180000e-06 1
+ 8.180100e-06 0 8.200000e-06 0 8.200100e-06 1 8.220000e-06 1 8.220100e-06 0 8.240000e-06 0 8.240100e-06 1 8.260000e-06 1
+ 8.260100e-06 0 8.320000e-06 0 8.320100e-06 1 8.340000e-06 1 8.340100e-06 0 8.360000e-06 0 8.360100e-06 1 8.380000e-06 1
+ 8.380100e-06 0 8.400000e-06 0 8.400100e-06 1 8.420000e-06 1 8.420100e-06 0 8.440000e-06 0 8.440100e-06 1)
vsel1 sel1 0 pwl(
+ 0.000000e+00 0 4.000000e-08 0 4.010000e-08 1 8.000000e-08 1 8.010000e-08 0 1.200000e-07 0 1.201000e-07 1 1.600000e-07 1
+ 1.601000e-07 0 2.400000e-07 0 2.401000e-07 1 2.800000e-07 1 2.801000e-07 0 3.200000e-07 0 3.201000e-07 1 3.600000e-07 1
+ 3.601000e-07 0 5.800000e-07 0 5.801000e-07 1 6.200000e-07 1 6.201000e-07 0 6.600000e-07 0 6.601000e-07 1 7.000000e-07 1
+ 7.001000e-07 0 7.800000e-07 0 7.801000e-07 1 8.200000e-07 1 8.201000e-07 0 8.600000e-07 0 8.601000e-07 1 9.000000e-07 1
+ 9.001000e-07 0 1.120000e-06 0 1.120100e-06 1 1.160000e-06 1 1.160100e-06 0 1.200000e-06 0 1.200100e-06 1 1.240000e-06 1
+ 1.240100e-06 0 1.320000e-06 0 1.320100e-06 1 1.360000e-06 1 1.360100e-06 0 1.400000e-06 0 1.400100e-06 1 1.440000e-06 1
+ 1.440100e-06 0 1.660000e-06 0 1.660100e-06 1 1.700000e-06 1 1.700100e-06 0 1.740000e-06 0 1.740100e-06 1 1.780000e-06 1
+ 1.780100e-06 0 1.860000e-06 0 1.860100e-06 1 1.900000e-06 1 1.900100e-06 0 1.940000e-06 0 1.940100e-06 1 1.980000e-06 1
+ 1.980100e-06 0 2.200000e-06 0 2.200100e-06 1 2.240000e-06 1 2.240100e-06 0 2.280000e-06 0 2.280100e-06 1 2.320000e-06 1
+ 2.320100e-06 0 2.400000e-06 0 2.400100e-06 1 2.440000e-06 1 2.440100e-06 0 2.480000e-06 0 2.480100e-06 1 2.520000e-06 1
+ 2.520100e-06 0 2.740000e-06 0 2.740100e-06 1 2.780000e-06 1 2.780100e-06 0 2.820000e-06 0 2.820100e-06 1 2.860000e-06 1
+ 2.860100e-06 0 2.940000e-06 0 2.940100e-06 1 2.980000e-06 1 2.980100e-06 0 3.020000e-06 0 3.020100e-06 1 3.060000e-06 1
+ 3.060100e-06 0 3.280000e-06 0 3.280100e-06 1 3.320000e-06 1 3.320100e-06 0 3.360000e-06 0 3.360100e-06 1 3.400000e-06 1
+ 3.400100e-06 0 3.480000e-06 0 3.480100e-06 1 3.520000e-06 1 3.520100e-06 0 3.560000e-06 0 3.560100e-06 1 3.600000e-06 1
+ 3.600100e-06 0 3.820000e-06 0 3.820100e-06 1 3.860000e-06 1 3.860100e-06 0 3.900000e-06 0 3.900100e-06 1 3.940000e-06 1
+ 3.940100e-06 0 4.020000e-06 0 4.020100e-06 1 4.060000e-06 1 4.060100e-06 0 4.100000e-06 0 4.100100e-06 1 4.140000e-06 1
+ 4.140100e-06 0 4.360000e-06 0 4.360100e-06 1 4.400000e-06 1 4.400100e-06 0 4.440000e-06 0 4.440100e-06 1 4.480000e-06 1
+ 4.480100e-06 0 4.560000e-06 0 4.560100e-06 1 4.600000e-06 1 4.600100e-06 0 4.640000e-06 0 4.640100e-06 1 4.680000e-06 1
+ 4.680100e-06 0 4.900000e-06 0 4.900100e-06 1 4.940000e-06 1 4.940100e-06 0 4.980000e-06 0 4.980100e-06 1 5.020000e-06 1
+ 5.020100e-06 0 5.100000e-06 0 5.100100e-06 1 5.140000e-06 1 5.140100e-06 0 5.180000e-06 0 5.180100e-06 1 5.220000e-06 1
+ 5.220100e-06 0 5.440000e-06 0 5.440100e-06 1 5.480000e-06 1 5.480100e-06 0 5.520000e-06 0 5.520100e-06 1 5.560000e-06 1
+ 5.560100e-06 0 5.640000e-06 0 5.640100e-06 1 5.680000e-06 1 5.680100e-06 0 5.720000e-06 0 5.720100e-06 1 5.760000e-06 1
+ 5.760100e-06 0 5.980000e-06 0 5.980100e-06 1 6.020000e-06 1 6.020100e-06 0 6.060000e-06 0 6.060100e-06 1 6.100000e-06 1
+ 6.100100e-06 0 6.180000e-06 0 6.180100e-06 1 6.220000e-06 1 6.220100e-06 0 6.260000e-06 0 6.260100e-06 1 6.300000e-06 1
+ 6.300100e-06 0 6.520000e-06 0 6.520100e-06 1 6.560000e-06 1 6.560100e-06 0 6.600000e-06 0 6.600100e-06 1 6.640000e-06 1
+ 6.640100e-06 0 6.720000e-06 0 6.720100e-06 1 6.760000e-06 1 6.760100e-06 0 6.800000e-06 0 6.800100e-06 1 6.840000e-06 1
+ 6.840100e-06 0 7.060000e-06 0 7.060100e-06 1 7.100000e-06 1 7.100100e-06 0 7.140000e-06 0 7.140100e-06 1 7.180000e-06 1
+ 7.180100e-06 0 7.260000e-06 0 7.260100e-06 1 7.300000e-06 1 7.300100e-06 0 7.340000e-06 0 7.340100e-06 1 7.380000e-06 1
+ 7.380100e-06 0 7.600000e-06 0 7.600100e-06 1 7.640000e-06 1 7.640100e-06 0 7.680000e-06 0 7.680100e-06 1 7.720000e-06 1
+ 7.720100e-06 0 7.800000e-06 0 7.800100e-06 1 7.840000e-06 1 7.840100e-06 0 7.880000e-06 0 7.880100e-06 1 7.920000e-06 1
+ 7.920100e-06 0 8.140000e-06 0 8.140100e-06 1 8.180000e-06 1 8.180100e-06 0 8.220000e-06 0 8.220100e-06 1 8.260000e-06 1
+ 8.260100e-06 0 8.340000e-06 0 8.340100e-06 1 8.380000e-06 1 8.380100e-06 0 8.420000e-06 0 8.420100e-06 1)
vsel2 sel2 0 pwl(
+ 0.000000e+00 0 8.000000e-08 0 8.010000e-08 1 1.600000e-07 1 1.601000e-07 0 2.800000e-07 0 2.801000e-07 1 3.600000e-07 1
+ 3.601000e-07 0 6.200000e-07 0 6.201000e-07 1 7.000000e-07 1 7.001000e-07 0 8.200000e-07 0 8.201000e-07 1 9.000000e-07 1
+ 9.001000e-07 0 1.160000e-06 0 1.160100e-06 1 1.240000e-06 1 1.240100e-06 0 1.360000e-06 0 1.360100e-06 1 1.440000e-06 1
+ 1.440100e-06 0 1.700000e-06 0 1.700100e-06 1 1.780000e-06 1 1.780100e-06 0 1.900000e-06 0 1.900100e-06 1 1.980000e-06 1
+ 1.980100e-06 0 2.240000e-06 0 2.240100e-06 1 2.320000e-06 1 2.320100e-06 0 2.440000e-06 0 2.440100e-06 1 2.520000e-06 1
+ 2.520100e-06 0 2.780000e-06 0 2.780100e-06 1 2.860000e-06 1 2.860100e-06 0 2.980000e-06 0 2.980100e-06 1 3.060000e-06 1
+ 3.060100e-06 0 3.320000e-06 0 3.320100e-06 1 3.400000e-06 1 3.400100e-06 0 3.520000e-06 0 3.520100e-06 1 3.600000e-06 1
+ 3.600100e-06 0 3.860000e-06 0 3.860100e-06 1 3.940000e-06 1 3.940100e-06 0 4.060000e-06 0 4.060100e-06 1 4.140000e-06 1
+ 4.140100e-06 0 4.400000e-06 0 4.400100e-06 1 4.480000e-06 1 4.480100e-06 0 4.600000e-06 0 4.600100e-06 1 4.680000e-06 1
+ 4.680100e-06 0 4.940000e-06 0 4.940100e-06 1 5.020000e-06 1 5.020100e-06 0 5.140000e-06 0 5.140100e-06 1 5.220000e-06 1
+ 5.220100e-06 0 5.480000e-06 0 5.480100e-06 1 5.560000e-06 1 5.560100e-06 0 5.680000e-06 0 5.680100e-06 1 5.760000e-06 1
+ 5.760100e-06 0 6.020000e-06 0 6.020100e-06 1 6.100000e-06 1 6.100100e-06 0 6.220000e-06 0 6.220100e-06 1 6.300000e-06 1
+ 6.300100e-06 0 6.560000e-06 0 6.560100e-06 1 6.640000e-06 1 6.640100e-06 0 6.760000e-06 0 6.760100e-06 1 6.840000e-06 1
+ 6.840100e-06 0 7.100000e-06 0 7.100100e-06 1 7.180000e-06 1 7.180100e-06 0 7.300000e-06 0 7.300100e-06 1 7.380000e-06 1
+ 7.380100e-06 0 7.640000e-06 0 7.640100e-06 1 7.720000e-06 1 7.720100e-06 0 7.840000e-06 0 7.840100e-06 1 7.920000e-06 1
+ 7.920100e-06 0 8.180000e-06 0 8.180100e-06 1 8.260000e-06 1 8.260100e-06 0 8.380000e-06 0 8.380100e-06 1)
vsel3 sel3 0 pwl(
+ 0.000000e+00 0 1.600000e-07 0 1.601000e-07 1 3.600000e-07 1 3.601000e-07 0 7.000000e-07 0 7.001000e-07 1 9.000000e-07 1
+ 9.001000e-07 0 1.240000e-06 0 1.240100e-06 1 1.440000e-06 1 1.440100e-06 0 1.780000e-06 0 1.780100e-06 1 1.980000e-06 1
+ 1.980100e-06 0 2.320000e-06 0 2.320100e-06 1 2.520000e-06 1 2.520100e-06 0 2.860000e-06 0 2.860100e-06 1 3.060000e-06 1
+ 3.060100e-06 0 3.400000e-06 0 3.400100e-06 1 3.600000e-06 1 3.600100e-06 0 3.940000e-06 0 3.940100e-06 1 4.140000e-06 1
+ 4.140100e-06 0 4.480000e-06 0 4.480100e-06 1 4.680000e-06 1 4.680100e-06 0 5.020000e-06 0 5.020100e-06 1 5.220000e-06 1
+ 5.220100e-06 0 5.560000e-06 0 5.560100e-06 1 5.760000e-06 1 5.760100e-06 0 6.100000e-06 0 6.100100e-06 1 6.300000e-06 1
+ 6.300100e-06 0 6.640000e-06 0 6.640100e-06 1 6.840000e-06 1 6.840100e-06 0 7.180000e-06 0 7.180100e-06 1 7.380000e-06 1
+ 7.380100e-06 0 7.720000e-06 0 7.720100e-06 1 7.920000e-06 1 7.920100e-06 0 8.260000e-06 0 8.260100e-06 1)
vsel4 sel4 0 pwl(
+ 0.000000e+00 0 3.600000e-07 0 3.601000e-07 1)
vsel5 sel5 0 pwl(
+ 0.000000e+00 0 9.000000e-07 0 9.001000e-07 1)
vsel6 sel6 0 pwl(
+ 0.000000e+00 0 1.440000e-06 0 1.440100e-06 1)
vsel7 sel7 0 pwl(
+ 0.000000e+00 0 1.980000e-06 0 1.980100e-06 1)
vsel8 sel8 0 pwl(
+ 0.000000e+00 0 2.520000e-06 0 2.520100e-06 1)
vsel9 sel9 0 pwl(
+ 0.000000e+00 0 3.060000e-06 0 3.060100e-06 1)
vsel10 sel10 0 pwl(
+ 0.000000e+00 0 3.600000e-06 0 3.600100e-06 1)
vsel11 sel11 0 pwl(
+ 0.000000e+00 0 4.140000e-06 0 4.140100e-06 1)
vsel12 sel12 0 pwl(
+ 0.000000e+00 0 4.680000e-06 0 4.680100e-06 1)
vsel13 sel13 0 pwl(
+ 0.000000e+00 0 5.220000e-06 0 5.220100e-06 1)
vsel14 sel14 0 pwl(
+ 0.000000e+00 0 5.760000e-06 0 5.760100e-06 1)
vsel15 sel15 0 pwl(
+ 0.000000e+00 0 6.300000e-06 0 6.300100e-06 1)
vsel16 sel16 0 pwl(
+ 0.000000e+00 0 6.840000e-06 0 6.840100e-06 1)
vsel17 sel17 0 pwl(
+ 0.000000e+00 0 7.380000e-06 0 7.380100e-06 1)
vsel18 sel18 0 pwl(
+ 0.000000e+00 0 7.920000e-06 0 7.920100e-06 1)
