* receiver npn13g2 collector-emitter voltage over a short prbs7 run
.include netlist/receiver.spice

.param vdd=3.6
.param tbit=200p tedge=25p ipk=10u
.param soa_bits=40
.include benches/prbs7_photo.inc
.param tstop={(prbs_lead+soa_bits)*tbit}

vvcc VCC GND {vdd}

* photodiode
cpd PDA VCC 0.25p
rpd PDA IN 20

* pins through 1 kohm, TEST low, both dacs at code 32
vlo PINLO GND 0
vhi PINHI GND {vdd}
rtest PINLO TEST 1k
rtdac5 PINHI TDAC5 1k
rtdac4 PINLO TDAC4 1k
rtdac3 PINLO TDAC3 1k
rtdac2 PINLO TDAC2 1k
rtdac1 PINLO TDAC1 1k
rtdac0 PINLO TDAC0 1k
rtrim5 PINHI TRIM5 1k
rtrim4 PINLO TRIM4 1k
rtrim3 PINLO TRIM3 1k
rtrim2 PINLO TRIM2 1k
rtrim1 PINLO TRIM1 1k
rtrim0 PINLO TRIM0 1k

xdut VCC GND IN DOUTP DOUTN TEST TDAC5 TDAC4 TDAC3 TDAC2 TDAC1 TDAC0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 receiver

* cdr input
cdiff DOUTP DOUTN 150f
cdp DOUTP GND 20f
cdn DOUTN GND 20f

* every node is kept, because the vce scan reaches each npn13g2 in the hierarchy
.options method=gear reltol=1e-4
.tran 5p {tstop} 0 5p

.control
run
set filetype=binary
write soa.raw
.endc
.end
