CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BENCHES := ac noise prbs prbs_ripple prbs_overload soa dacs testmode trim model stability startup \
  prbs_mean prbs_mean_5ua prbs_mean_overload noise_mean acquisition_step mean_stability mean

.PHONY: all setup plot-setup build layout test pytest signoff validate $(BENCHES) crossings plots psrr ber trim-temperature \
  strap-resistance acquisition rssi clean

all: build

build: validate
	mkdir -p build/generated
	python3 -m perlane.prbs build/generated/prbs7_photo.inc
	cmp build/generated/prbs7_photo.inc benches/prbs7_photo.inc
	python3 -m perlane.prbs --period build/generated/prbs7_period.inc
	cmp build/generated/prbs7_period.inc benches/prbs7_period.inc

setup:
	python3 -m pip install --no-cache-dir --disable-pip-version-check --root-user-action=ignore -q -r requirements.txt

layout: setup
	python3 layout/tia.py build/layout/tia.gds
	python3 layout/input_stage.py build/layout/input_stage.gds

plot-setup: setup
	python3 -m pip install --no-cache-dir --disable-pip-version-check --root-user-action=ignore -q -r doc/requirements.txt

validate:
	@for config in $(CONFIGS); do signoff validate $$config || exit 1; done

test: setup build layout pytest signoff

pytest:
	python3 -m pytest -q tests

# the configurations run side by side, and each one's report is printed once all have ended
signoff:
	@mkdir -p build; pids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; cat build/$$(basename $$config .toml).signoff.log; \
	done; \
	exit $$status

$(BENCHES): setup layout
	signoff sim signoff/receiver.toml $@ --corner $(CORNER)

CROSSINGS := fast_hot_low,slow_fast_passives,fast_slow_passives

crossings: setup layout
	@for bench in ac noise stability startup dacs testmode prbs; do \
	  signoff sim crossings/receiver.toml $$bench --corner $(CROSSINGS) -j 3 || exit 1; \
	done

plots: plot-setup layout
	signoff sim signoff/receiver.toml ac --corner tt
	signoff sim signoff/receiver.toml noise --corner tt
	signoff sim signoff/receiver.toml prbs --corner tt
	signoff sim signoff/receiver.toml dacs --corner tt
	signoff sim signoff/receiver.toml model --corner tt
	PYTHONPATH=. python3 doc/plots.py
	python3 doc/layout_plots.py

psrr: plot-setup layout
	signoff sim records/receiver.toml psrr --corner tt,slow_cold,slow_hot,fast_cold,fast_hot -j 5
	PYTHONPATH=. python3 doc/plots.py psrr

ber: plot-setup layout
	signoff sim records/receiver.toml model --corner tt,slow_cold,slow_hot,fast_cold,fast_hot -j 5
	PYTHONPATH=. python3 doc/plots.py ber

trim-temperature: setup layout
	signoff sim records/receiver.toml trim_temperature --corner tt --samples 30 -j 3

strap-resistance: setup layout
	signoff sim records/tia_rc.toml noise --corner tt,slow_cold,slow_hot,fast_cold,fast_hot -j 2
	signoff sim signoff/receiver.toml noise --corner tt,slow_cold,slow_hot,fast_cold,fast_hot -j 2

acquisition: plot-setup layout
	mkdir -p build/generated
	python3 -m perlane.acquisition --table build/generated/acquisition_data_prbs7.inc
	cmp build/generated/acquisition_data_prbs7.inc benches/acquisition_data_prbs7.inc
	python3 -m perlane.acquisition --guard build/generated/acquisition_data_guard.inc
	cmp build/generated/acquisition_data_guard.inc benches/acquisition_data_guard.inc
	signoff sim records/receiver.toml acquisition_data_20 --corner tt --out build/signoff/records.sim.acquisition_data_20 & \
	  low=$$!; \
	  signoff sim records/receiver.toml acquisition_data_500 --corner tt --out build/signoff/records.sim.acquisition_data_500; \
	  high=$$?; wait $$low && test $$high -eq 0
	PYTHONPATH=. python3 doc/plots.py acquisition

rssi: plot-setup layout
	signoff sim signoff/receiver.toml mean --corner tt,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 -j 2
	PYTHONPATH=. python3 doc/plots.py rssi

clean:
	rm -rf build
