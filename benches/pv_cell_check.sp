* Cell model open-circuit voltage
.include pv_cell.sp
.param vdd=0.5

xcell vin 0 pv_cell voc={vdd} tramp=1u
rprobe vin 0 1e12

.tran 0.1u 20u
.meas tran vin_v find v(vin) at=19u
.meas tran voc_error_mv find par('(v(vin) - vdd)*1000') at=19u
