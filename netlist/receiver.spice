.subckt receiver VCC GND IN DOUTP DOUTN TEST TDAC5 TDAC4 TDAC3 TDAC2 TDAC1 TDAC0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xch VCC GND IN DOUTP DOUTN TEST TDAC5 TDAC4 TDAC3 TDAC2 TDAC1 TDAC0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VT VT F F FR FR IN INR INR channel
.ends receiver

* the channel with its three feedback loops and both dac outputs open, for loop-gain
* probes and dac current measurements
.subckt channel VCC GND IN DOUTP DOUTN TEST TDAC5 TDAC4 TDAC3 TDAC2 TDAC1 TDAC0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VT VS F FB FR FBR TOUT ROUT INR

* bias and supply
xbias VCC GND VT VCAS VTREF VBN IREFT IREFR bias
xreg VCC GND VTREF VT VS VBN regulator

* signal and replica tia
xtia VT GND IN X F FB VCAS VBN tia
xtiar VT GND INR XR FR FBR VCAS VBN tia
* photodiode dummy, keeps the replica loop equal to the signal loop
xcpd INR VCC cap_cmim w=12.9u l=12.9u

* reference filter, corner near 100 MHz
* kept near 100 ohm because input_stage draws its base current through it
xrf XR XF GND rppd w=4u l=1.3u
xcf1 XF GND cap_cmim w=51.6u l=51.6u
xcf2 XF GND cap_cmim w=51.6u l=51.6u
xcf3 XF GND cap_cmim w=51.6u l=51.6u
xcf4 XF GND cap_cmim w=51.6u l=51.6u

* comparator, L0P high for photocurrent into IN
xin VT GND XF X L0P L0N VBN input_stage
xl1 VT GND L0P L0N L1P L1N VBN limiter_stage
xl2 VT GND L1P L1N L2P L2N VBN limiter_stage
xbuf VT GND L2P L2N DOUTP DOUTN VBN output_buffer

* test and trim dacs
xtdac VCC GND TOUT TEST TDAC5 TDAC4 TDAC3 TDAC2 TDAC1 TDAC0 IREFT current_dac
xrdac VCC GND ROUT VCC TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREFR current_dac

* wire load estimates
cwin IN GND 10f
cwinr INR GND 10f
cwx X GND 25f
cwxr XR GND 25f
cwxf XF GND 10f
cwl0p L0P GND 8f
cwl0n L0N GND 8f
cwl1p L1P GND 8f
cwl1n L1N GND 8f
cwl2p L2P GND 10f
cwl2n L2N GND 10f
cwdp DOUTP GND 5f
cwdn DOUTN GND 5f
.ends channel
