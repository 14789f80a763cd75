* portis_core: both arms and their switch arrays

.subckt portis_core tx rx vdd vss gtx_n3 gtx_n2 gtx_n1 gtx_n0 grx_n3 grx_n2 grx_n1 grx_n0 ftx frx
xarm_tx tx ftx vss portis_arm
xarm_rx rx frx vss portis_arm
xarray_tx vdd ftx gtx_n3 gtx_n2 gtx_n1 gtx_n0 portis_array
xarray_rx vdd frx grx_n3 grx_n2 grx_n1 grx_n0 portis_array
.ends portis_core
