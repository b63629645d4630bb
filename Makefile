PYTHON ?= python3
CONFIG := signoff/mazbal.toml
GMID := build/gmid
GDS := build/gds/mazbal_bridge.gds
MERGED := build/extracted/mazbal_bridge.merged.spice

.PHONY: all headers sizing layout extract picture wiring loss confirm test trim signoff range ranges junctions power wells calibration ratio band temperature plots touchstone datasheet ctrl ctrl-cosim linearity spectrum clean

all: headers sizing layout extract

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

# the bridge is drawn from its netlists; the gds stays in build/
layout: $(GDS)

$(GDS): layout/mazbal_bridge.py cells/mazbal_bridge.sp cells/mazbal_switch.sp
	$(PYTHON) layout/mazbal_bridge.py --gds $@

# the netlists that the whole circuit simulates, build/CORNER/mazbal_bridge.sp: magic's extraction with merged
# fingers and the well junctions at each corner; the merged netlist is tt's, for the tester's records
extract: $(MERGED)

$(MERGED): $(GDS) layout/extract.py cells/mazbal_switch.sp signoff/mazbal_bridge.toml signoff/mazbal.limits.toml signoff/crossed/mazbal_crossed.toml
	signoff extract signoff/mazbal_bridge.toml mazbal_bridge
	$(PYTHON) layout/extract.py --out $@

# each bank's series wiring resistance at n = 1, 8 and 15, and the c1 against c2 centroids, from the drawn shapes
wiring:
	$(PYTHON) layout/mazbal_bridge.py --gds build/wiring/mazbal_bridge.gds --wiring --centroid

# the tx insertion loss at k = 1 split over the core's stages, tt and ff_cold
loss:
	$(PYTHON) tester/loss.py --corner tt
	$(PYTHON) tester/loss.py --corner ff_cold

# doc/mazbal_bridge.png is committed, drawn by the same script
picture:
	$(PYTHON) layout/mazbal_bridge.py --gds $(GDS) --picture doc/mazbal_bridge.png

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

# the same at every corner, four runs side by side, recorded in doc/range_CORNER.csv
ranges:
	$(MAKE) -j4 range-tt range-ss_hot range-ff_cold range-ss_cold

range-%:
	$(PYTHON) tester/range.py --corner $*

# isolation against tx level at the trimmed code and a +10 dbm neighbourhood, recorded in doc/level_CORNER.csv
power:
	$(MAKE) -j3 level-tt level-ss_hot level-ff_cold

level-%:
	$(PYTHON) tester/level.py --corner $*

# the matched trim at k = 1, nominal and two mismatch samples, each with its +10 dbm confirming transient, at every
# corner; the sign-off run confirms its nominal runs only, to fit its time
confirm:
	mkdir -p build/confirm
	sed 's/TRIM_CONFIRM=nominal /TRIM_CONFIRM=always /' $(CONFIG) > build/confirm/mazbal.toml
	$(MAKE) -j4 confirm-tt confirm-ss_hot confirm-ff_cold confirm-ss_cold

confirm-%:
	signoff sim build/confirm/mazbal.toml trim --corner $* --at antenna=match --at kcode=8 --samples 2 -j 1 --out build/confirm/$*

# junction bias and device stress of every switch at +10 dBm, recorded in doc/junctions.csv
junctions:
	$(PYTHON) tester/junctions.py

# balance codes with the bridge's well junctions held at tt and following each corner, recorded in doc/wells_CORNER.csv
wells: extract
	$(MAKE) -j4 wells-tt wells-ss_hot wells-ff_cold wells-ss_cold

wells-%:
	$(PYTHON) tester/wells.py --corner $*

# the model fitted at tt, then its records: iip3 and isolation against tx level at k = 0.5, 1 and 2
# (doc/linearity_tt.csv), and the antenna and rxout spectrum of two tones at +10 dbm (doc/spectrum_tt.csv)
MODEL_RUN := build/signoff/mazbal.sim.model/spec/model/tt

linearity:
	signoff sim $(CONFIG) model --corner tt
	$(PYTHON) model/records.py linearity --run $(MODEL_RUN) --out doc/linearity_tt.csv

spectrum:
	signoff sim $(CONFIG) model --corner tt
	$(PYTHON) model/records.py spectrum --run $(MODEL_RUN) --out doc/spectrum_tt.csv

# the tester's typical detector record, tester/detector_tt.csv
calibration:
	$(PYTHON) tester/calibrate.py

# tx insertion loss and rx noise figure against k at tt, recorded in doc/ratio_tt.csv
ratio:
	$(PYTHON) tester/ratio.py

# isolation against frequency at the trimmed codes at tt, recorded in doc/band_tt.csv
band:
	$(PYTHON) tester/band.py

# isolation at -40 c and 85 c with the codes trimmed at 27 c, recorded in doc/temperature.csv
temperature:
	$(PYTHON) tester/temperature.py

# the datasheet's plots from the committed records
plots:
	$(PYTHON) doc/plots.py

# three-port s-parameters at k = 0.5, 1 and 2 in build/touchstone/, not committed
touchstone:
	$(PYTHON) tester/touchstone.py

# the datasheet's results and area tables from a sign-off run's report
REPORT ?= build/signoff/mazbal/report.json
BRIDGE_REPORT ?= build/signoff/mazbal_bridge/report.json
datasheet:
	$(PYTHON) doc/datasheet.py --report $(REPORT) --bridge-report $(BRIDGE_REPORT)

# code register: icarus testbench, then the stock flow in build/ctrl_flow
ctrl:
	$(PYTHON) benches/ctrl_tb.py
	$(PYTHON) benches/ctrl_flow.py

# the register in icarus beside the core in ngspice, loading the trimmed code at tt
ctrl-cosim:
	signoff sim $(CONFIG) ctrl_cosim --corner tt --samples 0

clean:
	rm -rf build
