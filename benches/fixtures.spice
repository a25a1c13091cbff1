* Bench fixtures: shunt, references, converter sampler

* External shunt with Kelvin leads and board filter. vsig sets the shunt voltage,
* vcm the load-side node; the shunt current is vsig/rshunt.
.subckt shunt inp inn vsig vcm
rshunt sp sn 0.1
bforce sn sp i = v(vsig)/0.1
rreturn sn vcm 1m
rleadp sp inp 20
rleadn sn inn 20
cboardp inp 0 47p
cboardn inn 0 47p
cboard inp inn 100p
.ends

* Reference from the chip's buffer: 10 ohm output impedance and decoupling
.subckt reference out level
rout level out 10
cdecap out 0 50p
.ends

* Converter's sampler: switch on smp and 1 pF per side
.subckt sampler outp outn smp vss
xswp outp smp heldp vss sg13_hv_nmos w=10u l=0.45u ng=2
xswn outn smp heldn vss sg13_hv_nmos w=10u l=0.45u ng=2
chp heldp vss 1p
chn heldn vss 1p
.ends

* Logic input from the 1.2 V domain, 1 ns edges behind its driver
.subckt driver out level
rdrive level out 200
cpin out 0 5f
.ends
