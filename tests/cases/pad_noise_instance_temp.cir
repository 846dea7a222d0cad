* 6 dB pi pad (as pad_sp.cir) between a 50 ohm source and a 50 ohm load: noise
* As pad_noise.cir but with instance temp=16.85 (ngspice 45 takes T = TNOM + 16.85 = 317 K for noise).
V1 emf 0 dc 0 ac 1
Rs emf p1 50 temp=16.85
R1 p1 0 150.476 temp=16.85
R2 p1 p2 37.3519 temp=16.85
R3 p2 0 150.476 temp=16.85
RL p2 0 50 temp=16.85 noisy=0
.control
noise v(p2) V1 lin 3 2.3e9 2.5e9
setplot previous
write pad_noise_instance_temp.raw
.endc
.end
