* MEAN low through 1 kohm, RSSI into its board resistor
vmeanpin MEANS GND 0
rmean MEANS MEAN 1k
rrssi RSSI GND 60k
