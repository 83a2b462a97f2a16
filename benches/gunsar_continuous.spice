* GUNSAR mode pins for continuous conversion

* Hold every mode pin at its default through the host's output resistance
Vcontinuous CONTINUOUS_SRC 0 {dvdd}
Rcontinuous CONTINUOUS_SRC CONTINUOUS 50
Rstart START 0 50
Rcal_req CAL_REQ 0 50
Raverage2 AVERAGE2 0 50
Raverage1 AVERAGE1 0 50
Raverage0 AVERAGE0 0 50
