* 6 dB pi pad (as pad_sp.cir) between a 50 ohm source and a 50 ohm load: noise
* Source and pad at 290 K (dtemp = 16.85 C - 27 C), load noiseless: NF = 6 dB.
V1 emf 0 dc 0 ac 1
Rs emf p1 50 dtemp=-10.15
R1 p1 0 150.476 dtemp=-10.15
R2 p1 p2 37.3519 dtemp=-10.15
R3 p2 0 150.476 dtemp=-10.15
RL p2 0 50 noisy=0
.control
noise v(p2) V1 lin 3 2.3e9 2.5e9
setplot previous
write pad_noise.raw
.endc
.end
