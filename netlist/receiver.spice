.subckt receiver VCC GND IN VPD DOUTP DOUTN TEST TDAC5 TDAC4 TDAC3 TDAC2 TDAC1 TDAC0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MEAN RSSI
xch VCC GND IN VPD DOUTP DOUTN TEST TDAC5 TDAC4 TDAC3 TDAC2 TDAC1 TDAC0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MEAN RSSI VT VT F F FR FR IN INR INR IN MINT MINT channel
.ends receiver

* the channel with its four feedback loops and the dac and sink outputs open, for loop-gain
* probes and current measurements
.subckt channel VCC GND IN VPD DOUTP DOUTN TEST TDAC5 TDAC4 TDAC3 TDAC2 TDAC1 TDAC0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MEAN RSSI VT VS F FB FR FBR TOUT ROUT INR MOUT MINT MGATE selfheat=1

* bias and supply
xbias VCC GND VT VCAS VCASR VTREF VBN IREFT IREFR CLB CLBR bias
xreg VCC GND VTREF VT VS VBN regulator

* photodiode bias, corner near 5 mhz, so supply ripple above it cannot reach in through the
* photodiode capacitance; 1 kohm drops 0.25 v at the 250 uA overload
xrpd VCC VPD GND rppd w=2u l=7.6u
xcpd1 VPD GND cap_cmim w=70u l=70u
xcpd2 VPD GND cap_cmim w=70u l=70u
xcpd3 VPD GND cap_cmim w=70u l=70u
xcpd4 VPD GND cap_cmim w=70u l=70u

* signal and replica tia
xtia VT GND IN X F FB VCAS VBN VFC tia
xtiar VT GND INR XR FR FBR VCASR VBN VFCR tia
* photodiode dummy on vpd, keeps the replica loop equal to the signal loop
xcdum INR VPD cap_cmim w=12.9u l=12.9u

* follower rails, about 190 ohm drops 0.28 v of the ptat follower current at 27 c
xrfc VT VFC GND rppd w=4u l=2.7u
xcfc VFC GND cap_cmim w=36u l=36u
xrfcr VT VFCR GND rppd w=4u l=2.7u
xcfcr VFCR GND cap_cmim w=36u l=36u

* follower clamps
* qc takes the sink current over from q3 once f falls about 1.45 v below the rail, so q3
* stays inside the vce limit when the photocurrent is more than rf can carry. the drop
* across rcl is ptat from the bias sink plus ctat from rcg, which cancels qc's own vbe
* over temperature and puts the clamp near 1.45 v at every corner.
* 4.1 kohm, so that qc's base current moves the clamp by 20 mv at most
xrcl VFC CLB GND rppd w=1u l=15.8u
* 17 kohm, a ctat current of about 64 uA
xrcg CLB GND GND rppd w=1u l=65u
* four instances carry the whole 2 mA sink current
xqc1 VFC CLB F GND npn13G2 Nx=1
xqc2 VFC CLB F GND npn13G2 Nx=1
xqc3 VFC CLB F GND npn13G2 Nx=1
xqc4 VFC CLB F GND npn13G2 Nx=1
xrclr VFCR CLBR GND rppd w=1u l=15.8u
xrcgr CLBR GND GND rppd w=1u l=65u
xqcr1 VFCR CLBR FR GND npn13G2 Nx=1
xqcr2 VFCR CLBR FR GND npn13G2 Nx=1
xqcr3 VFCR CLBR FR GND npn13G2 Nx=1
xqcr4 VFCR CLBR FR GND npn13G2 Nx=1

* reference filter, corner near 100 MHz
* kept near 100 ohm because input_stage draws its base current through it
xrf XR XF GND rppd w=4u l=1.3u
xcf1 XF GND cap_cmim w=51.6u l=51.6u
xcf2 XF GND cap_cmim w=51.6u l=51.6u
xcf3 XF GND cap_cmim w=51.6u l=51.6u
xcf4 XF GND cap_cmim w=51.6u l=51.6u

* comparator, L0P high for photocurrent into IN
xin VT GND XF X L0P L0N VBN input_stage
xl1 VT GND L0P L0N L1P L1N VBN limiter_stage selfheat={selfheat}
xl2 VT GND L1P L1N L2P L2N VBN limiter_stage selfheat={selfheat}
xbuf VT GND L2P L2N DOUTP DOUTN VBN output_buffer selfheat={selfheat}

* test and trim dacs
xtdac VCC GND TOUT TEST TDAC5 TDAC4 TDAC3 TDAC2 TDAC1 TDAC0 IREFT current_dac
xrdac VCC GND ROUT VCC TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREFR current_dac

* mean cancellation, senses the last limiter so that every comparator offset lies inside the loop
xmean VCC GND L2P L2N DOUTP DOUTN MEAN MOUT MINT MGATE RSSI VBN VCAS mean_loop

* wire load estimates between blocks; the straps inside tia and input_stage come from
* their extracted layouts, so x and xr carry only the route between the cells
cwin IN GND 10f
cwinr INR GND 10f
cwx X GND 10f
cwxr XR GND 10f
cwxf XF GND 10f
cwf F GND 5f
cwfr FR GND 5f
cwl0p L0P GND 8f
cwl0n L0N GND 8f
cwl1p L1P GND 8f
cwl1n L1N GND 8f
cwl2p L2P GND 15f
cwl2n L2N GND 15f
cwmout MOUT GND 2f
cwmint MINT GND 10f
cwmgate MGATE GND 5f
cwrssi RSSI GND 10f
cwdp DOUTP GND 5f
cwdn DOUTN GND 5f
.ends channel
