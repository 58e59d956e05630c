* a rail pair whose X_N rings around half the supply from 1 ns to the end
vx x 0 pwl(0 0 1e-9 0 1.2e-9 1.8 5e-9 1.8 5.2e-9 0)
vx_n x_n 0 sin(0.9 0.9 2e9 1e-9)

.control
tran 10p 9.5n
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(x) v(x_n)
.endc
.end
