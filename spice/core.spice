* Cesmix core: transconductor, switching quad and IF load

.subckt core RFP RFN LOBP LOBN IFP IFN PG CMS NB PB VDD VSS
xgm RFP RFN DP DN NB PB VDD VSS gm
xquad DP DN LOBP LOBN IFP IFN VSS quad
xload IFP IFN PG CMS VDD VSS ifload
.ends core
