* two rail pairs, each both high for a set time on both edges, just past and just within the limit
.param allowed=LIMIT
.param past={allowed+0.5e-12} within={allowed-0.5e-12}

* X crosses 0.9 V upwards at 1.1 ns and X_N downwards the overlap later,
* then X_N crosses upwards at 5.1 ns and X downwards the overlap later
vx_past x_past 0 pwl(0 0 1e-9 0 1.2e-9 1.8 {5e-9+past} 1.8 {5.2e-9+past} 0)
vx_n_past x_n_past 0 pwl(0 1.8 {1e-9+past} 1.8 {1.2e-9+past} 0 5e-9 0 5.2e-9 1.8)
vx_within x_within 0 pwl(0 0 1e-9 0 1.2e-9 1.8 {5e-9+within} 1.8 {5.2e-9+within} 0)
vx_n_within x_n_within 0 pwl(0 1.8 {1e-9+within} 1.8 {1.2e-9+within} 0 5e-9 0 5.2e-9 1.8)

.control
tran 10p 9.5n
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(x_past) v(x_n_past) v(x_within) v(x_n_within)
.endc
.end
