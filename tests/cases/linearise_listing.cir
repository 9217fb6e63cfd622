* expanded deck of * vreg loop gain: tian's probe between vout and vsense, the only place where the loop can be opened
* written by ngspice's listing r in a run of benches/vreg/loopgain.spice on tests/cases/standin_loop.spice, as a case for the tests of benches/vreg/linearise.sh
* * vreg loop gain: tian's probe between vout and vsense, the only place where the loop can be opened
vin vin 0 dc    3.300000000000000e+00     pwl(0 0    9.999999999999999e-05        3.300000000000000e+00    )
vref vref 0 dc 1.2
g.xdut.gfirst 0 xdut.n1 vref vsense   1.000000000000000e-03   
g.xdut.goffset 0 xdut.n1 xdut.offset 0   1.000000000000000e-03   
b.xdut.boffset xdut.offset 0 v= (    8.000180000000000e-01    ) + (    0.000000000000000e+00    ) * time + (    0.000000000000000e+00    ) * min ( time /   1.0000000000e-03 ,   1.0000000000e+00 ) + (    0.000000000000000e+00    ) * ( v(xdut.h,0 ) +   1.0000000000e+00 ) /   2.0000000000e+00
b.xdut.blatch 0 xdut.h i= tanh (   3.0000000000e+00 * v(xdut.h,0 ) +   2.0000000000e+01 * max ( v(vout,0 ) - (    1.400000000000000e+00    ) ,   0.0000000000e+00 ) -   8.0000000000e+00 * max (   1.0000000000e+00 - v(vin,0 ) ,   0.0000000000e+00 ) + ( time >   5.0000000000e-04 && time <   6.0000000000e-04 ?   8.0000000000e+00 * (    0.000000000000000e+00    ) :   0.0000000000e+00 ) )
r.xdut.rlatch xdut.h 0 1
r.xdut.rfirst xdut.n1 0   1.000000000000000e+05   
c.xdut.cfirst xdut.n1 0   1.000000000000000e-10   
e.xdut.efollow xdut.m 0 xdut.n1 0 1
l.xdut.lq xdut.m xdut.q   1.000000000000000e-12   
r.xdut.rq xdut.q xdut.n2   1.000000000000000e-03   
c.xdut.cq xdut.n2 0   1.000000000000000e-15   
g.xdut.gsecond 0 vout xdut.n2 0   1.000000000000000e-03   
r.xdut.rsense_top vsense xdut.fb   3.333333333333333e+05   
r.xdut.rsense_bottom xdut.fb 0   6.666666666666666e+05   
r.xdut.rin vin 0 1e6
vctl ctl 0 dc 1 pwl(0 0    3.900000000000000e-03     0    4.100000000000000e-03     0    4.200000000000001e-03     1    4.500000000000001e-03     1)
bload vout 0 i= v(vout) * (    2.000000000000000e-02    ) /   1.8000000000e+00 * v(ctl)
cout vout esr    1.000000000000000e-06   
resr esr 0 0.01
vprobe vsense vout dc 0 ac 0
iprobe 0 vout dc 0 ac 0
.option seed=1 itl1=5000 itl2=500
.option itl1=5000
.option trtol=1 method=gear
.option keepopinfo
.end
