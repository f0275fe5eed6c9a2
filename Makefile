# pearl-wake wurx
#   make        the whole receiver at the typical corner (bench rx), and its plot
#   make test   what CI runs: the Python tests, the drawn core's GDS, then signoff on each configuration
#   make gds    the drawn core (lna, mixer) from layout/core.py into build/gds/
#   make extract  Magic's extraction of the drawn core (signoff extract), with
#               the parallel fingers merged (layout/merge.py) for the receiver's runs
#   make lydrc  the kit's other KLayout deck, sky130A.lydrc, with its FEOL group on
#               (a copy in build/drc/; signoff runs sky130A_mr.drc, which lacks
#               licon.15), on the drawn core: each rule's count (docs/layout.md); outside CI
#   make crossings  each block's shortest bench at the crossing corners, once,
#                   outside CI (docs/crossings.md records the figures)
#   make trim300    the trim bench with 300 samples at ss_cold and ff_hot, once,
#                   outside CI, and the lot summaries (review D4; docs/lna.md)
#   make notes      the design notes' own benches (docs/*.md), the LNA's
#                   S11/NF curves, docs/img/lna_sweep.png, and each block's
#                   supply current (bench budget; docs/datasheet.md)
#   make noiserates the model's miss and false-wake rates counted on the IF
#                   back end with a seeded noise record (review E5; docs/model.md),
#                   NJ segment runs at once, at NOISE_CORNERS; outside CI
#   make bondsweep  bench lnastab at the four corners with each VSSRF bond's
#                   inductance swept (bench param lbrf), then each VSSLS
#                   bond's (lbls), once, outside CI: the largest ground
#                   inductance for mu >= 1 (review E1; docs/lna.md)
#   make convergence  the LO's trapezoid against the pulse of the same edges
#                   (benches/lo_trap_check.sp), then each RF transient bench
#                   at its largest step and at half of it, at tt and ss_hot
#                   (burst at ss_cold too) (review F7; docs/convergence.md)
#   make reference  the short benches against the rx-length runs they replaced, at
#                   every corner: strong against rx at -10 dBm, burst against
#                   rx_offset at each offset (docs/convergence.md)
#   make datasheet  the model bench at the four corners and conv at three levels
#                   at tt, and the model's curves docs/img/model_gain.png and
#                   model_rates.png (docs/datasheet.md, docs/model.md)
PY ?= python3
# the layout script needs the klayout module: $PYTHON_EXE where the tools set it, else python3
GDSPY ?= $(or $(PYTHON_EXE),$(PY))
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rx test pytest signoff clean gds extract lydrc crossings trim300 notes datasheet noiserates bondsweep convergence reference
J ?= 2
XCORNERS := x_ss_cold_hv,x_ff_hot_lv,x_ss_rc_low,x_ff_rc_high
XBENCHES ?= startup supply ready settle lna lnastab pdown conv trim back_ac slicer
all: rx

rx: extract
	signoff sim signoff/wurx.toml rx --corner tt
	$(PY) -m wurx.plot_rx build/signoff/wurx.sim.rx/spec/rx/tt docs/img/rx_tt.png

pytest:
	$(PY) -m pytest -q tests

signoff:
	@set -e; for c in $(SIGNED); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c | tee build/signoff-$$(basename $$c .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

gds:
	$(GDSPY) layout/core.py

extract: gds
	signoff extract signoff/lna.toml lna
	signoff extract signoff/mixer.toml mixer
	$(PY) layout/merge.py build/extracted/lna.spice build/extracted/lna.merged.spice
	$(PY) layout/merge.py build/extracted/mixer.spice build/extracted/mixer.merged.spice

LYDRC := $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A.lydrc
lydrc: gds
	@mkdir -p build/drc
	sed -e 's/^FEOL    = false/FEOL    = true/' -e 's/^threads(4)/threads(1)/' $(LYDRC) > build/drc/sky130A_feol.lydrc
	grep -q '^FEOL    = true' build/drc/sky130A_feol.lydrc
	set -e; for c in lna mixer; do rm -f build/drc/$$c.lyrdb; \
	  klayout -b -rd input=$(CURDIR)/build/gds/$$c.gds -rd report=$(CURDIR)/build/drc/$$c.lyrdb -r build/drc/sky130A_feol.lydrc > build/drc/$$c.log; done
	$(GDSPY) layout/drc_counts.py lna=build/drc/lna.lyrdb mixer=build/drc/mixer.lyrdb

test: pytest
	@mkdir -p build
	$(MAKE) extract
	$(MAKE) signoff

crossings: extract
	@mkdir -p build/crossings
	@set -e; for b in $(XBENCHES); do \
	  signoff sim signoff/crossings/wurx-crossings.toml $$b --corner $(XCORNERS) -j $(J) \
	    --out build/crossings/$$b | tee build/crossings/$$b.txt; \
	done
	signoff sim signoff/crossings/wurx-crossings.toml back --corner $(XCORNERS) --at vif=0.015,0.84 \
	  -j $(J) --out build/crossings/back | tee build/crossings/back.txt

trim300: extract
	@mkdir -p build/trim300
	signoff sim signoff/wurx.toml trim --corner ss_cold --at vdd=1.62 --samples 300 -j $(J) \
	  --out build/trim300/ss_cold | tee build/trim300/ss_cold.txt
	signoff sim signoff/wurx.toml trim --corner ff_hot --at vdd=1.98 --samples 300 -j $(J) \
	  --out build/trim300/ff_hot | tee build/trim300/ff_hot.txt
	$(PY) -m wurx.trimlot build/trim300/ss_cold/spec/trim | tee build/trim300/ss_cold.lot
	$(PY) -m wurx.trimlot build/trim300/ff_hot/spec/trim | tee build/trim300/ff_hot.lot

notes: extract
	@mkdir -p build/notes
	signoff sim signoff/notes/wurx-notes.toml lna_op --schematic --corner tt,ss_cold,ss_hot,ff_hot -j $(J) \
	  --out build/notes/lna_op | tee build/notes/lna_op.txt
	signoff sim signoff/notes/wurx-notes.toml lna_sweep --corner tt,ss_hot,ss_cold,ff_hot -j $(J) \
	  --out build/notes/lna_sweep | tee build/notes/lna_sweep.txt
	$(PY) -m wurx.plot_lna build/notes/lna_sweep/spec/lna_sweep docs/img/lna_sweep.png
	signoff sim signoff/notes/wurx-notes.toml budget --corner tt,ss_cold,ss_hot,ff_hot -j $(J) \
	  --out build/notes/budget | tee build/notes/budget.txt

LBRF ?= 0.25n,0.5n,1n,2n,4n,8n,20n,40n
LBLS ?= 0.25n,0.5n,0.75n,1n,1.25n,1.5n,2n,3n
bondsweep: extract
	@mkdir -p build/bondsweep
	signoff sim signoff/wurx.toml lnastab --corner tt,ss_cold,ss_hot,ff_hot --at lbrf=$(LBRF) -j $(J) \
	  --out build/bondsweep/lnastab | tee build/bondsweep/lnastab.txt
	signoff sim signoff/wurx.toml lnastab --corner tt,ss_cold,ss_hot,ff_hot --at lbls=$(LBLS) -j $(J) \
	  --out build/bondsweep/lnastab_ls | tee build/bondsweep/lnastab_ls.txt

datasheet: extract
	@mkdir -p build/datasheet
	signoff sim signoff/wurx.toml model --corner tt,ss_cold,ss_hot,ff_hot -j $(J) \
	  --out build/datasheet/model | tee build/datasheet/model.txt
	signoff sim signoff/wurx.toml conv --corner tt --at pin_dbm=-70,-50,-30 -j $(J) \
	  --out build/datasheet/conv | tee build/datasheet/conv.txt
	$(PY) -m wurx.plot_model build/datasheet/model build/datasheet/conv docs/img \
	  "make datasheet, $$(date +%F), lna and mixer extracted"

NJ ?= 8
NOISE_CORNERS ?= tt
noiserates: extract
	@mkdir -p build/noise
	NOISE_JOBS=$(NJ) signoff sim signoff/notes/wurx-notes.toml noise --corner $(NOISE_CORNERS) \
	  --out build/noise/run | tee build/noise/noise.txt

# the slicer's 3-sigma offset and each corner's sensitivity level plus 1 dB,
# as the burst rows of signoff/wurx.toml have them
VOS ?= 0.0064
SENS_tt ?= -65.9
SENS_ss_cold ?= -65.6
SENS_ss_hot ?= -65.2
SENS_ff_hot ?= -64.8
NOTES := signoff/notes/wurx-notes.toml
# the halved-step points of make convergence (5 ps): wurx.toml with ngspice's breakpoint
# spacing set (the file says why)
FINE := signoff/notes/wurx-fine.toml
convergence: extract
	@mkdir -p build/convergence
	cd benches && ngspice -b lo_trap_check.sp > ../build/convergence/lo_check.log 2>&1
	@grep -E '^lo_dev_v = ' build/convergence/lo_check.log || { echo "lo_trap_check printed no lo_dev_v"; exit 1; }
	@awk '/^lo_dev_v = / { exit !($$3 < 1e-6) }' build/convergence/lo_check.log || { echo "the LO is not the pulse's trapezoid (over 1 uV)"; exit 1; }
	@set -e; for b in conv model strong rx; do for cs in signoff/wurx.toml:10p $(FINE):5p; do \
	  signoff sim $${cs%%:*} $$b --corner tt,ss_hot --at tmax=$${cs#*:} --samples 0 -j $(J) \
	    --out build/convergence/$$b-$${cs#*:} | tee build/convergence/$$b-$${cs#*:}.txt; \
	done; done
	signoff sim signoff/mixer.toml mixer --corner tt,ss_hot --at tmax=10p,5p --samples 0 -j $(J) \
	  --out build/convergence/mixer | tee build/convergence/mixer.txt
	@set -e; for cp in tt:$(SENS_tt) ss_cold:$(SENS_ss_cold) ss_hot:$(SENS_ss_hot); do c=$${cp%%:*}; p=$${cp#*:}; \
	  for cs in signoff/wurx.toml:10p $(FINE):5p; do \
	    signoff sim $${cs%%:*} burst --corner $$c --at tmax=$${cs#*:} --at vos=$(VOS) --at pin_dbm=$$p \
	      --samples 0 -j $(J) --out build/convergence/burst_$$c-$${cs#*:} | tee build/convergence/burst_$$c-$${cs#*:}.txt; \
	  done; \
	done

reference: extract
	@mkdir -p build/reference
	@set -e; for b in strong; do \
	  signoff sim $(NOTES) $$b --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j $(J) \
	    --out build/reference/$$b | tee build/reference/$$b.txt; \
	done
	signoff sim $(NOTES) rx --corner tt,ss_cold,ss_hot,ff_hot --at pin_dbm=-10 --samples 0 -j $(J) \
	  --out build/reference/rx_strong | tee build/reference/rx_strong.txt
	signoff sim $(NOTES) burst --corner ss_hot --at vos=$(VOS) --at pin_dbm=-45 --samples 0 -j $(J) \
	  --out build/reference/burst_45 | tee build/reference/burst_45.txt
	signoff sim $(NOTES) rx_offset --corner ss_hot --at vos=-$(VOS),$(VOS) --samples 0 -j $(J) \
	  --out build/reference/rx_offset_45 | tee build/reference/rx_offset_45.txt
	@set -e; for cp in tt:$(SENS_tt) ss_cold:$(SENS_ss_cold) ss_hot:$(SENS_ss_hot) ff_hot:$(SENS_ff_hot); do \
	  c=$${cp%%:*}; p=$${cp#*:}; \
	  signoff sim $(NOTES) burst --corner $$c --at vos=$(VOS) --at pin_dbm=$$p --samples 0 -j $(J) \
	    --out build/reference/burst_$$c | tee build/reference/burst_$$c.txt; \
	  signoff sim $(NOTES) rx_offset --corner $$c --at vos=-$(VOS),$(VOS) --at pin_dbm=$$p --samples 0 -j $(J) \
	    --out build/reference/rx_offset_$$c | tee build/reference/rx_offset_$$c.txt; \
	done

clean:
	rm -rf build
