PYTHON ?= python3
CONFIG := signoff/mazbal.toml
GMID := build/gmid

.PHONY: all headers sizing test trim signoff range calibration clean

all: headers sizing

headers:
	$(PYTHON) sizing/kit.py

sizing: $(GMID)/g5v0d10v5_tt_on.csv $(GMID)/nfet_01v8_tt_l0.15.csv
	$(PYTHON) sizing/size_switch.py --check
	$(PYTHON) sizing/size_banks.py --check
	$(PYTHON) sizing/size_lna.py
	$(PYTHON) sizing/size_detector.py --check

$(GMID)/g5v0d10v5_tt_on.csv: sizing/sweep_g5v0d10v5.py sizing/kit.py
	$(PYTHON) sizing/sweep_g5v0d10v5.py --corner tt

$(GMID)/nfet_01v8_tt_l0.15.csv: sizing/sweep_nfet_01v8.py sizing/kit.py
	$(PYTHON) sizing/sweep_nfet_01v8.py --corner tt

test:
	$(PYTHON) -m pytest -q tests

# main job: the production trim at typical on the matched antenna
trim:
	signoff sim $(CONFIG) trim --corner tt --at antenna=match --samples 0

signoff:
	signoff run $(CONFIG)

# needed codes over the k = 1 circle and at k = 0.5 and 2, recorded in doc/range_tt.csv
range:
	$(PYTHON) tester/range.py --corner tt

# the tester's typical detector record, tester/detector_tt.csv
calibration:
	$(PYTHON) tester/calibrate.py

clean:
	rm -rf build
