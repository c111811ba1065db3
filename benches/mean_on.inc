* MEAN high through 1 kohm, RSSI into its board resistor
vmeanpin MEANS GND {vdd}
rmean MEANS MEAN 1k
rrssi RSSI GND 60k
