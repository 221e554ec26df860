Current mirror alone, copy error of each output
* ----------------------------------------------------------------------------
* mirror.sp  Output against reference current of the mirror
* ----------------------------------------------------------------------------

.param vout={vdd/4}

vdd    vdd  0    {vdd}
iref   vdd  bias 5n
vout0  out0 0    {vout}
vout1  out1 0    {vout}
vout2  out2 0    {vout}

xdut bias out0 out1 out2 0 current_mirror

.control
set num_threads=1
op
let copy_error_pct = abs(-i(vout0) / 5n - 1) * 100
print copy_error_pct
let copy_error_pct = abs(-i(vout1) / 5n - 1) * 100
print copy_error_pct
let copy_error_pct = abs(-i(vout2) / 5n - 1) * 100
print copy_error_pct
.endc

.end
