* Code staircase of the linearity bench: one 0/1 select a cell, codes 0 to 255 in order.
* Written by python3 -m lawn.linearity stimulus; edit lawn/linearity.py, not this file.
* The staircase ends at 6.660000e-06 s.
vsel0 sel0 0 pwl(
+ 0.000000e+00 0 1.200000e-08 0 1.210000e-08 1 2.400000e-08 1 2.410000e-08 0 3.600000e-08 0 3.610000e-08 1 4.800000e-08 1
+ 4.810000e-08 0 6.000000e-08 0 6.010000e-08 1 7.200000e-08 1 7.210000e-08 0 8.400000e-08 0 8.410000e-08 1 9.600000e-08 1
+ 9.610000e-08 0 1.560000e-07 0 1.561000e-07 1 1.680000e-07 1 1.681000e-07 0 1.800000e-07 0 1.801000e-07 1 1.920000e-07 1
+ 1.921000e-07 0 2.040000e-07 0 2.041000e-07 1 2.160000e-07 1 2.161000e-07 0 2.280000e-07 0 2.281000e-07 1 2.400000e-07 1
+ 2.401000e-07 0 4.400000e-07 0 4.401000e-07 1 4.520000e-07 1 4.521000e-07 0 4.640000e-07 0 4.641000e-07 1 4.760000e-07 1
+ 4.761000e-07 0 4.880000e-07 0 4.881000e-07 1 5.000000e-07 1 5.001000e-07 0 5.120000e-07 0 5.121000e-07 1 5.240000e-07 1
+ 5.241000e-07 0 5.840000e-07 0 5.841000e-07 1 5.960000e-07 1 5.961000e-07 0 6.080000e-07 0 6.081000e-07 1 6.200000e-07 1
+ 6.201000e-07 0 6.320000e-07 0 6.321000e-07 1 6.440000e-07 1 6.441000e-07 0 6.560000e-07 0 6.561000e-07 1 6.680000e-07 1
+ 6.681000e-07 0 8.680000e-07 0 8.681000e-07 1 8.800000e-07 1 8.801000e-07 0 8.920000e-07 0 8.921000e-07 1 9.040000e-07 1
+ 9.041000e-07 0 9.160000e-07 0 9.161000e-07 1 9.280000e-07 1 9.281000e-07 0 9.400000e-07 0 9.401000e-07 1 9.520000e-07 1
+ 9.521000e-07 0 1.012000e-06 0 1.012100e-06 1 1.024000e-06 1 1.024100e-06 0 1.036000e-06 0 1.036100e-06 1 1.048000e-06 1
+ 1.048100e-06 0 1.060000e-06 0 1.060100e-06 1 1.072000e-06 1 1.072100e-06 0 1.084000e-06 0 1.084100e-06 1 1.096000e-06 1
+ 1.096100e-06 0 1.296000e-06 0 1.296100e-06 1 1.308000e-06 1 1.308100e-06 0 1.320000e-06 0 1.320100e-06 1 1.332000e-06 1
+ 1.332100e-06 0 1.344000e-06 0 1.344100e-06 1 1.356000e-06 1 1.356100e-06 0 1.368000e-06 0 1.368100e-06 1 1.380000e-06 1
+ 1.380100e-06 0 1.440000e-06 0 1.440100e-06 1 1.452000e-06 1 1.452100e-06 0 1.464000e-06 0 1.464100e-06 1 1.476000e-06 1
+ 1.476100e-06 0 1.488000e-06 0 1.488100e-06 1 1.500000e-06 1 1.500100e-06 0 1.512000e-06 0 1.512100e-06 1 1.524000e-06 1
+ 1.524100e-06 0 1.724000e-06 0 1.724100e-06 1 1.736000e-06 1 1.736100e-06 0 1.748000e-06 0 1.748100e-06 1 1.760000e-06 1
+ 1.760100e-06 0 1.772000e-06 0 1.772100e-06 1 1.784000e-06 1 1.784100e-06 0 1.796000e-06 0 1.796100e-06 1 1.808000e-06 1
+ 1.808100e-06 0 1.868000e-06 0 1.868100e-06 1 1.880000e-06 1 1.880100e-06 0 1.892000e-06 0 1.892100e-06 1 1.904000e-06 1
+ 1.904100e-06 0 1.916000e-06 0 1.916100e-06 1 1.928000e-06 1 1.928100e-06 0 1.940000e-06 0 1.940100e-06 1 1.952000e-06 1
+ 1.952100e-06 0 2.152000e-06 0 2.152100e-06 1 2.164000e-06 1 2.164100e-06 0 2.176000e-06 0 2.176100e-06 1 2.188000e-06 1
+ 2.188100e-06 0 2.200000e-06 0 2.200100e-06 1 2.212000e-06 1 2.212100e-06 0 2.224000e-06 0 2.224100e-06 1 2.236000e-06 1
+ 2.236100e-06 0 2.296000e-06 0 2.296100e-06 1 2.308000e-06 1 2.308100e-06 0 2.320000e-06 0 2.320100e-06 1 2.332000e-06 1
+ 2.332100e-06 0 2.344000e-06 0 2.344100e-06 1 2.356000e-06 1 2.356100e-06 0 2.368000e-06 0 2.368100e-06 1 2.380000e-06 1
+ 2.380100e-06 0 2.580000e-06 0 2.580100e-06 1 2.592000e-06 1 2.592100e-06 0 2.604000e-06 0 2.604100e-06 1 2.616000e-06 1
+ 2.616100e-06 0 2.628000e-06 0 2.628100e-06 1 2.640000e-06 1 2.640100e-06 0 2.652000e-06 0 2.652100e-06 1 2.664000e-06 1
+ 2.664100e-06 0 2.724000e-06 0 2.724100e-06 1 2.736000e-06 1 2.736100e-06 0 2.748000e-06 0 2.748100e-06 1 2.760000e-06 1
+ 2.760100e-06 0 2.772000e-06 0 2.772100e-06 1 2.784000e-06 1 2.784100e-06 0 2.796000e-06 0 2.796100e-06 1 2.808000e-06 1
+ 2.808100e-06 0 3.008000e-06 0 3.008100e-06 1 3.020000e-06 1 3.020100e-06 0 3.032000e-06 0 3.032100e-06 1 3.044000e-06 1
+ 3.044100e-06 0 3.056000e-06 0 3.056100e-06 1 3.068000e-06 1 3.068100e-06 0 3.080000e-06 0 3.080100e-06 1 3.092000e-06 1
+ 3.092100e-06 0 3.152000e-06 0 3.152100e-06 1 3.164000e-06 1 3.164100e-06 0 3.176000e-06 0 3.176100e-06 1 3.188000e-06 1
+ 3.188100e-06 0 3.200000e-06 0 3.200100e-06 1 3.212000e-06 1 3.212100e-06 0 3.224000e-06 0 3.224100e-06 1 3.236000e-06 1
+ 3.236100e-06 0 3.436000e-06 0 3.436100e-06 1 3.448000e-06 1 3.448100e-06 0 3.460000e-06 0 3.460100e-06 1 3.472000e-06 1
+ 3.472100e-06 0 3.484000e-06 0 3.484100e-06 1 3.496000e-06 1 3.496100e-06 0 3.508000e-06 0 3.508100e-06 1 3.520000e-06 1
+ 3.520100e-06 0 3.580000e-06 0 3.580100e-06 1 3.592000e-06 1 3.592100e-06 0 3.604000e-06 0 3.604100e-06 1 3.616000e-06 1
+ 3.616100e-06 0 3.628000e-06 0 3.628100e-06 1 3.640000e-06 1 3.640100e-06 0 3.652000e-06 0 3.652100e-06 1 3.664000e-06 1
+ 3.664100e-06 0 3.864000e-06 0 3.864100e-06 1 3.876000e-06 1 3.876100e-06 0 3.888000e-06 0 3.888100e-06 1 3.900000e-06 1
+ 3.900100e-06 0 3.912000e-06 0 3.912100e-06 1 3.924000e-06 1 3.924100e-06 0 3.936000e-06 0 3.936100e-06 1 3.948000e-06 1
+ 3.948100e-06 0 4.008000e-06 0 4.008100e-06 1 4.020000e-06 1 4.020100e-06 0 4.032000e-06 0 4.032100e-06 1 4.044000e-06 1
+ 4.044100e-06 0 4.056000e-06 0 4.056100e-06 1 4.068000e-06 1 4.068100e-06 0 4.080000e-06 0 4.080100e-06 1 4.092000e-06 1
+ 4.092100e-06 0 4.292000e-06 0 4.292100e-06 1 4.304000e-06 1 4.304100e-06 0 4.316000e-06 0 4.316100e-06 1 4.328000e-06 1
+ 4.328100e-06 0 4.340000e-06 0 4.340100e-06 1 4.352000e-06 1 4.352100e-06 0 4.364000e-06 0 4.364100e-06 1 4.376000e-06 1
+ 4.376100e-06 0 4.436000e-06 0 4.436100e-06 1 4.448000e-06 1 4.448100e-06 0 4.460000e-06 0 4.460100e-06 1 4.472000e-06 1
+ 4.472100e-06 0 4.484000e-06 0 4.484100e-06 1 4.496000e-06 1 4.496100e-06 0 4.508000e-06 0 4.508100e-06 1 4.520000e-06 1
+ 4.520100e-06 0 4.720000e-06 0 4.720100e-06 1 4.732000e-06 1 4.732100e-06 0 4.744000e-06 0 4.744100e-06 1 4.756000e-06 1
+ 4.756100e-06 0 4.768000e-06 0 4.768100e-06 1 4.780000e-06 1 4.780100e-06 0 4.792000e-06 0 4.792100e-06 1 4.804000e-06 1
+ 4.804100e-06 0 4.864000e-06 0 4.864100e-06 1 4.876000e-06 1 4.876100e-06 0 4.888000e-06 0 4.888100e-06 1 4.900000e-06 1
+ 4.900100e-06 0 4.912000e-06 0 4.912100e-06 1 4.924000e-06 1 4.924100e-06 0 4.936000e-06 0 4.936100e-06 1 4.948000e-06 1
+ 4.948100e-06 0 5.148000e-06 0 5.148100e-06 1 5.160000e-06 1 5.160100e-06 0 5.172000e-06 0 5.172100e-06 1 5.184000e-06 1
+ 5.184100e-06 0 5.196000e-06 0 5.196100e-06 1 5.208000e-06 1 5.208100e-06 0 5.220000e-06 0 5.220100e-06 1 5.232000e-06 1
+ 5.232100e-06 0 5.292000e-06 0 5.292100e-06 1 5.304000e-06 1 5.304100e-06 0 5.316000e-06 0 5.316100e-06 1 5.328000e-06 1
+ 5.328100e-06 0 5.340000e-06 0 5.340100e-06 1 5.352000e-06 1 5.352100e-06 0 5.364000e-06 0 5.364100e-06 1 5.376000e-06 1
+ 5.376100e-06 0 5.576000e-06 0 5.576100e-06 1 5.588000e-06 1 5.588100e-06 0 5.600000e-06 0 5.600100e-06 1 5.612000e-06 1
+ 5.612100e-06 0 5.624000e-06 0 5.624100e-06 1 5.636000e-06 1 5.636100e-06 0 5.648000e-06 0 5.648100e-06 1 5.660000e-06 1
+ 5.660100e-06 0 5.720000e-06 0 5.720100e-06 1 5.732000e-06 1 5.732100e-06 0 5.744000e-06 0 5.744100e-06 1 5.756000e-06 1
+ 5.756100e-06 0 5.768000e-06 0 5.768100e-06 1 5.780000e-06 1 5.780100e-06 0 5.792000e-06 0 5.792100e-06 1 5.804000e-06 1
+ 5.804100e-06 0 6.004000e-06 0 6.004100e-06 1 6.016000e-06 1 6.016100e-06 0 6.028000e-06 0 6.028100e-06 1 6.040000e-06 1
+ 6.040100e-06 0 6.052000e-06 0 6.052100e-06 1 6.064000e-06 1 6.064100e-06 0 6.076000e-06 0 6.076100e-06 1 6.088000e-06 1
+ 6.088100e-06 0 6.148000e-06 0 6.148100e-06 1 6.160000e-06 1 6.160100e-06 0 6.172000e-06 0 6.172100e-06 1 6.184000e-06 1
+ 6.184100e-06 0 6.196000e-06 0 6.196100e-06 1 6.208000e-06 1 6.208100e-06 0 6.220000e-06 0 6.220100e-06 1 6.232000e-06 1
+ 6.232100e-06 0 6.432000e-06 0 6.432100e-06 1 6.444000e-06 1 6.444100e-06 0 6.456000e-06 0 6.456100e-06 1 6.468000e-06 1
+ 6.468100e-06 0 6.480000e-06 0 6.480100e-06 1 6.492000e-06 1 6.492100e-06 0 6.504000e-06 0 6.504100e-06 1 6.516000e-06 1
+ 6.516100e-06 0 6.576000e-06 0 6.576100e-06 1 6.588000e-06 1 6.588100e-06 0 6.600000e-06 0 6.600100e-06 1 6.612000e-06 1
+ 6.612100e-06 0 6.624000e-06 0 6.624100e-06 1 6.636000e-06 1 6.636100e-06 0 6.648000e-06 0 6.648100e-06 1)
vsel1 sel1 0 pwl(
+ 0.000000e+00 0 2.400000e-08 0 2.410000e-08 1 4.800000e-08 1 4.810000e-08 0 7.200000e-08 0 7.210000e-08 1 9.600000e-08 1
+ 9.610000e-08 0 1.680000e-07 0 1.681000e-07 1 1.920000e-07 1 1.921000e-07 0 2.160000e-07 0 2.161000e-07 1 2.400000e-07 1
+ 2.401000e-07 0 4.520000e-07 0 4.521000e-07 1 4.760000e-07 1 4.761000e-07 0 5.000000e-07 0 5.001000e-07 1 5.240000e-07 1
+ 5.241000e-07 0 5.960000e-07 0 5.961000e-07 1 6.200000e-07 1 6.201000e-07 0 6.440000e-07 0 6.441000e-07 1 6.680000e-07 1
+ 6.681000e-07 0 8.800000e-07 0 8.801000e-07 1 9.040000e-07 1 9.041000e-07 0 9.280000e-07 0 9.281000e-07 1 9.520000e-07 1
+ 9.521000e-07 0 1.024000e-06 0 1.024100e-06 1 1.048000e-06 1 1.048100e-06 0 1.072000e-06 0 1.072100e-06 1 1.096000e-06 1
+ 1.096100e-06 0 1.308000e-06 0 1.308100e-06 1 1.332000e-06 1 1.332100e-06 0 1.356000e-06 0 1.356100e-06 1 1.380000e-06 1
+ 1.380100e-06 0 1.452000e-06 0 1.452100e-06 1 1.476000e-06 1 1.476100e-06 0 1.500000e-06 0 1.500100e-06 1 1.524000e-06 1
+ 1.524100e-06 0 1.736000e-06 0 1.736100e-06 1 1.760000e-06 1 1.760100e-06 0 1.784000e-06 0 1.784100e-06 1 1.808000e-06 1
+ 1.808100e-06 0 1.880000e-06 0 1.880100e-06 1 1.904000e-06 1 1.904100e-06 0 1.928000e-06 0 1.928100e-06 1 1.952000e-06 1
+ 1.952100e-06 0 2.164000e-06 0 2.164100e-06 1 2.188000e-06 1 2.188100e-06 0 2.212000e-06 0 2.212100e-06 1 2.236000e-06 1
+ 2.236100e-06 0 2.308000e-06 0 2.308100e-06 1 2.332000e-06 1 2.332100e-06 0 2.356000e-06 0 2.356100e-06 1 2.380000e-06 1
+ 2.380100e-06 0 2.592000e-06 0 2.592100e-06 1 2.616000e-06 1 2.616100e-06 0 2.640000e-06 0 2.640100e-06 1 2.664000e-06 1
+ 2.664100e-06 0 2.736000e-06 0 2.736100e-06 1 2.760000e-06 1 2.760100e-06 0 2.784000e-06 0 2.784100e-06 1 2.808000e-06 1
+ 2.808100e-06 0 3.020000e-06 0 3.020100e-06 1 3.044000e-06 1 3.044100e-06 0 3.068000e-06 0 3.068100e-06 1 3.092000e-06 1
+ 3.092100e-06 0 3.164000e-06 0 3.164100e-06 1 3.188000e-06 1 3.188100e-06 0 3.212000e-06 0 3.212100e-06 1 3.236000e-06 1
+ 3.236100e-06 0 3.448000e-06 0 3.448100e-06 1 3.472000e-06 1 3.472100e-06 0 3.496000e-06 0 3.496100e-06 1 3.520000e-06 1
+ 3.520100e-06 0 3.592000e-06 0 3.592100e-06 1 3.616000e-06 1 3.616100e-06 0 3.640000e-06 0 3.640100e-06 1 3.664000e-06 1
+ 3.664100e-06 0 3.876000e-06 0 3.876100e-06 1 3.900000e-06 1 3.900100e-06 0 3.924000e-06 0 3.924100e-06 1 3.948000e-06 1
+ 3.948100e-06 0 4.020000e-06 0 4.020100e-06 1 4.044000e-06 1 4.044100e-06 0 4.068000e-06 0 4.068100e-06 1 4.092000e-06 1
+ 4.092100e-06 0 4.304000e-06 0 4.304100e-06 1 4.328000e-06 1 4.328100e-06 0 4.352000e-06 0 4.352100e-06 1 4.376000e-06 1
+ 4.376100e-06 0 4.448000e-06 0 4.448100e-06 1 4.472000e-06 1 4.472100e-06 0 4.496000e-06 0 4.496100e-06 1 4.520000e-06 1
+ 4.520100e-06 0 4.732000e-06 0 4.732100e-06 1 4.756000e-06 1 4.756100e-06 0 4.780000e-06 0 4.780100e-06 1 4.804000e-06 1
+ 4.804100e-06 0 4.876000e-06 0 4.876100e-06 1 4.900000e-06 1 4.900100e-06 0 4.924000e-06 0 4.924100e-06 1 4.948000e-06 1
+ 4.948100e-06 0 5.160000e-06 0 5.160100e-06 1 5.184000e-06 1 5.184100e-06 0 5.208000e-06 0 5.208100e-06 1 5.232000e-06 1
+ 5.232100e-06 0 5.304000e-06 0 5.304100e-06 1 5.328000e-06 1 5.328100e-06 0 5.352000e-06 0 5.352100e-06 1 5.376000e-06 1
+ 5.376100e-06 0 5.588000e-06 0 5.588100e-06 1 5.612000e-06 1 5.612100e-06 0 5.636000e-06 0 5.636100e-06 1 5.660000e-06 1
+ 5.660100e-06 0 5.732000e-06 0 5.732100e-06 1 5.756000e-06 1 5.756100e-06 0 5.780000e-06 0 5.780100e-06 1 5.804000e-06 1
+ 5.804100e-06 0 6.016000e-06 0 6.016100e-06 1 6.040000e-06 1 6.040100e-06 0 6.064000e-06 0 6.064100e-06 1 6.088000e-06 1
+ 6.088100e-06 0 6.160000e-06 0 6.160100e-06 1 6.184000e-06 1 6.184100e-06 0 6.208000e-06 0 6.208100e-06 1 6.232000e-06 1
+ 6.232100e-06 0 6.444000e-06 0 6.444100e-06 1 6.468000e-06 1 6.468100e-06 0 6.492000e-06 0 6.492100e-06 1 6.516000e-06 1
+ 6.516100e-06 0 6.588000e-06 0 6.588100e-06 1 6.612000e-06 1 6.612100e-06 0 6.636000e-06 0 6.636100e-06 1)
vsel2 sel2 0 pwl(
+ 0.000000e+00 0 4.800000e-08 0 4.810000e-08 1 9.600000e-08 1 9.610000e-08 0 1.920000e-07 0 1.921000e-07 1 2.400000e-07 1
+ 2.401000e-07 0 4.760000e-07 0 4.761000e-07 1 5.240000e-07 1 5.241000e-07 0 6.200000e-07 0 6.201000e-07 1 6.680000e-07 1
+ 6.681000e-07 0 9.040000e-07 0 9.041000e-07 1 9.520000e-07 1 9.521000e-07 0 1.048000e-06 0 1.048100e-06 1 1.096000e-06 1
+ 1.096100e-06 0 1.332000e-06 0 1.332100e-06 1 1.380000e-06 1 1.380100e-06 0 1.476000e-06 0 1.476100e-06 1 1.524000e-06 1
+ 1.524100e-06 0 1.760000e-06 0 1.760100e-06 1 1.808000e-06 1 1.808100e-06 0 1.904000e-06 0 1.904100e-06 1 1.952000e-06 1
+ 1.952100e-06 0 2.188000e-06 0 2.188100e-06 1 2.236000e-06 1 2.236100e-06 0 2.332000e-06 0 2.332100e-06 1 2.380000e-06 1
+ 2.380100e-06 0 2.616000e-06 0 2.616100e-06 1 2.664000e-06 1 2.664100e-06 0 2.760000e-06 0 2.760100e-06 1 2.808000e-06 1
+ 2.808100e-06 0 3.044000e-06 0 3.044100e-06 1 3.092000e-06 1 3.092100e-06 0 3.188000e-06 0 3.188100e-06 1 3.236000e-06 1
+ 3.236100e-06 0 3.472000e-06 0 3.472100e-06 1 3.520000e-06 1 3.520100e-06 0 3.616000e-06 0 3.616100e-06 1 3.664000e-06 1
+ 3.664100e-06 0 3.900000e-06 0 3.900100e-06 1 3.948000e-06 1 3.948100e-06 0 4.044000e-06 0 4.044100e-06 1 4.092000e-06 1
+ 4.092100e-06 0 4.328000e-06 0 4.328100e-06 1 4.376000e-06 1 4.376100e-06 0 4.472000e-06 0 4.472100e-06 1 4.520000e-06 1
+ 4.520100e-06 0 4.756000e-06 0 4.756100e-06 1 4.804000e-06 1 4.804100e-06 0 4.900000e-06 0 4.900100e-06 1 4.948000e-06 1
+ 4.948100e-06 0 5.184000e-06 0 5.184100e-06 1 5.232000e-06 1 5.232100e-06 0 5.328000e-06 0 5.328100e-06 1 5.376000e-06 1
+ 5.376100e-06 0 5.612000e-06 0 5.612100e-06 1 5.660000e-06 1 5.660100e-06 0 5.756000e-06 0 5.756100e-06 1 5.804000e-06 1
+ 5.804100e-06 0 6.040000e-06 0 6.040100e-06 1 6.088000e-06 1 6.088100e-06 0 6.184000e-06 0 6.184100e-06 1 6.232000e-06 1
+ 6.232100e-06 0 6.468000e-06 0 6.468100e-06 1 6.516000e-06 1 6.516100e-06 0 6.612000e-06 0 6.612100e-06 1)
vsel3 sel3 0 pwl(
+ 0.000000e+00 0 9.600000e-08 0 9.610000e-08 1 2.400000e-07 1 2.401000e-07 0 5.240000e-07 0 5.241000e-07 1 6.680000e-07 1
+ 6.681000e-07 0 9.520000e-07 0 9.521000e-07 1 1.096000e-06 1 1.096100e-06 0 1.380000e-06 0 1.380100e-06 1 1.524000e-06 1
+ 1.524100e-06 0 1.808000e-06 0 1.808100e-06 1 1.952000e-06 1 1.952100e-06 0 2.236000e-06 0 2.236100e-06 1 2.380000e-06 1
+ 2.380100e-06 0 2.664000e-06 0 2.664100e-06 1 2.808000e-06 1 2.808100e-06 0 3.092000e-06 0 3.092100e-06 1 3.236000e-06 1
+ 3.236100e-06 0 3.520000e-06 0 3.520100e-06 1 3.664000e-06 1 3.664100e-06 0 3.948000e-06 0 3.948100e-06 1 4.092000e-06 1
+ 4.092100e-06 0 4.376000e-06 0 4.376100e-06 1 4.520000e-06 1 4.520100e-06 0 4.804000e-06 0 4.804100e-06 1 4.948000e-06 1
+ 4.948100e-06 0 5.232000e-06 0 5.232100e-06 1 5.376000e-06 1 5.376100e-06 0 5.660000e-06 0 5.660100e-06 1 5.804000e-06 1
+ 5.804100e-06 0 6.088000e-06 0 6.088100e-06 1 6.232000e-06 1 6.232100e-06 0 6.516000e-06 0 6.516100e-06 1)
vsel4 sel4 0 pwl(
+ 0.000000e+00 0 2.400000e-07 0 2.401000e-07 1)
vsel5 sel5 0 pwl(
+ 0.000000e+00 0 6.680000e-07 0 6.681000e-07 1)
vsel6 sel6 0 pwl(
+ 0.000000e+00 0 1.096000e-06 0 1.096100e-06 1)
vsel7 sel7 0 pwl(
+ 0.000000e+00 0 1.524000e-06 0 1.524100e-06 1)
vsel8 sel8 0 pwl(
+ 0.000000e+00 0 1.952000e-06 0 1.952100e-06 1)
vsel9 sel9 0 pwl(
+ 0.000000e+00 0 2.380000e-06 0 2.380100e-06 1)
vsel10 sel10 0 pwl(
+ 0.000000e+00 0 2.808000e-06 0 2.808100e-06 1)
vsel11 sel11 0 pwl(
+ 0.000000e+00 0 3.236000e-06 0 3.236100e-06 1)
vsel12 sel12 0 pwl(
+ 0.000000e+00 0 3.664000e-06 0 3.664100e-06 1)
vsel13 sel13 0 pwl(
+ 0.000000e+00 0 4.092000e-06 0 4.092100e-06 1)
vsel14 sel14 0 pwl(
+ 0.000000e+00 0 4.520000e-06 0 4.520100e-06 1)
vsel15 sel15 0 pwl(
+ 0.000000e+00 0 4.948000e-06 0 4.948100e-06 1)
vsel16 sel16 0 pwl(
+ 0.000000e+00 0 5.376000e-06 0 5.376100e-06 1)
vsel17 sel17 0 pwl(
+ 0.000000e+00 0 5.804000e-06 0 5.804100e-06 1)
vsel18 sel18 0 pwl(
+ 0.000000e+00 0 6.232000e-06 0 6.232100e-06 1)
