* supply network of the integration limits: package, on-die decoupling and grid
.subckt supply_network pad vdd vss
rpackage pad bump 0.1
lpackage bump core 0.5n

* decoupling, a quarter of it damped near the package resonance
xdecap1 core vss cap_cmim w=100u l=100u
xdecap2 core vss cap_cmim w=100u l=100u
xdecap3 core vss cap_cmim w=100u l=100u
xdecap4 damped vss cap_cmim w=100u l=100u
xdamping core damped vss rppd w=100u l=0.5u b=0 m=1

* grid from the decoupling to the ip, shared by every block
rgrid core vdd 2
.ends
