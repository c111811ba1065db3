* receiver channel, two prbs7 periods at +-10 uA and 5 gb/s
.include netlist/receiver.spice

.param vdd=3.3
.param tbit=200p tedge=25p ipk=10u
.include benches/prbs7_photo.inc
.param tstop={(prbs_lead+prbs_bits+prbs_trail)*tbit}
.csparam tbit={tbit}

vvcc VCC GND {vdd}

* photodiode
cpd PDA VCC 0.25p
rpd PDA IN 20

* pins through 1 kohm, TEST low, both dacs at code 32
* held static from the operating point, since a code step would take the reference filter
* several lead-in bits to settle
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

.options method=gear reltol=1e-4
.save v(xdut.xch.l2p) v(xdut.xch.l2n) v(doutp) v(doutn) v(vcc) i(vvcc)
.tran 1p {tstop} 0 2p

.control
run
set wr_singlescale
set wr_vecnames
wrdata prbs_wave.txt v(xdut.xch.l2p) v(xdut.xch.l2n) v(doutp) v(doutn) v(vcc) i(vvcc)
echo "tbit $&tbit" > prbs_info.txt
echo "lead $&prbs_lead" >> prbs_info.txt
echo "bits $&prbs_bits" >> prbs_info.txt
.endc
.end
