* ---------------------------------------------------------------- wrdata_pulse.sp  pulse pair for the wrdata reader test

* Edges are the ramp midpoints, so they are exact under linear interpolation
vref ref 0 pulse(0 1.2 1n    100p 100p 3.9n 8n)
vdiv div 0 pulse(0 1.2 1.003n 100p 100p 3.8n 8n)

.tran 1n 140n

.control
set wr_singlescale
set wr_vecnames
run
wrdata wrdata_pulse.txt v(ref) v(div)
.endc

.end
