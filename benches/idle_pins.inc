* pins through 1 kohm, TEST low, both dacs at code 32
vpinlo PINLO GND 0
vpinhi PINHI GND {vdd}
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
