* Transmission gate tracking time constant
* Each gate drives its share of the unit array (50 fF a unit) from a 1 V input step about 1.65 V.

Vddh vddh 0 {vddh}
Vss vss 0 0
Ven en 0 {vddh}
Venb enb 0 0

* 1-unit gate
Va1 a1 0 PWL(0 1.15 1n 1.15 1.001n 2.15 4n 2.15 4.001n 1.15)
Xunit1 a1 b1 en enb vddh vss tgate_1u
Cload1 b1 0 50f

* 16-unit gate
Va16 a16 0 PWL(0 1.15 1n 1.15 1.001n 2.15 4n 2.15 4.001n 1.15)
Xunit16 a16 b16 en enb vddh vss tgate_16u
Cload16 b16 0 800f

.tran 0.5p 7n

.control
run
* 63.2 % of the step, up and down
meas tran rise1 when v(b1)=1.782 rise=1
meas tran fall1 when v(b1)=1.518 fall=1
meas tran rise16 when v(b16)=1.782 rise=1
meas tran fall16 when v(b16)=1.518 fall=1
let tau_1u_ps = 1e12 * max(rise1 - 1.0005e-9, fall1 - 4.0005e-9)
let tau_16u_ps = 1e12 * max(rise16 - 1.0005e-9, fall16 - 4.0005e-9)
print tau_1u_ps tau_16u_ps
.endc
.end
