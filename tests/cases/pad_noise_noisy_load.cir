* 6 dB pi pad (as pad_sp.cir) between a 50 ohm source and a 50 ohm load: noise
* As pad_noise.cir but the load is noisy at 290 K: F = 2 L (NF = 6 dB + 3.01 dB).
V1 emf 0 dc 0 ac 1
Rs emf p1 50 dtemp=-10.15
R1 p1 0 150.476 dtemp=-10.15
R2 p1 p2 37.3519 dtemp=-10.15
R3 p2 0 150.476 dtemp=-10.15
RL p2 0 50 dtemp=-10.15
.control
noise v(p2) V1 lin 3 2.3e9 2.5e9
setplot previous
write pad_noise_noisy_load.raw
.endc
.end
