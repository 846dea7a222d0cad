* 6 dB pi pad in 50 ohm, S-parameters
* K = 10^(6/20): shunt 50 (K+1)/(K-1) = 150.476, series 50 (K^2-1)/(2K) = 37.3519
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
R1 p1 0 150.476
R2 p1 p2 37.3519
R3 p2 0 150.476
.control
sp lin 21 1e9 4e9
write pad_sp.raw
.endc
.end
