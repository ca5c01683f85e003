* divider count on ideal pulses
* fb rises 150 ps after the 16th fin edge after release, then every fbper input periods.
* fbamp = 0 leaves fb flat.
.param vdd=1.8 fdiv=1.4e9 ndiv=16 fbper=16 fbamp=1.8
.param tper={1/fdiv} trel={3.6*tper}
.param tstop={trel+(10.5*ndiv+3)*tper}
.param tfin={0.4*tper} tfb={trel+15.8*tper+150p}
.csparam tper={tper} trel={trel} ndiv={ndiv} tstop={tstop}

Vdd vdd 0 {vdd}
Rdd vdd 0 10k
Vfin fin 0 pulse(0 {vdd} {tfin-25p} 50p 50p {0.45*tper} {tper})
Vfb fb 0 pulse(0 {fbamp} {tfb-10p} 20p 20p {0.5*tper} {fbper*tper})
Rfb fb 0 1k
