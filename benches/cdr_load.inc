* cdr input, 150 ff across the pair and 20 ff of wiring on each side
cload DOUTP DOUTN 150f
cloadp DOUTP GND 20f
cloadn DOUTN GND 20f
