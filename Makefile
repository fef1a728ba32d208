# Broadcoil: build, simulate, test.
#   make sim     the system bench at tt (the main job), figures printed
#   make test    unit tests of the measurement code, then signoff run on each configuration
#                (signoff/broadcoil.toml and the drawn core's signoff/zcd.toml, side by side)
#   Both build the logic for d_cosim and the drawn comparator's GDS first: the sign-off
#   simulates the comparator extracted.
# Block benches at a corner: make bench B=sr_switch CORNER=ss_hot
# Offset over mismatch at one corner: make offset CORNER=tt

CONFIG  ?= signoff/broadcoil.toml
CORNER  ?= tt
PYTHON  ?= python3
SIGNOFF ?= signoff

RTL_VVP := build/rtl/cal_sar.vvp build/rtl/broadcoil_logic.vvp

ZCD_CONFIG ?= signoff/zcd.toml

.PHONY: all rtl sim test pytest signoff bench offset clean

all: rtl

rtl: $(RTL_VVP)

# The logic for d_cosim (Icarus): the system and window benches load the logic top
# build/rtl/broadcoil_logic.vvp, the offset bench cal_sar alone.
build/rtl/cal_sar.vvp: rtl/cal_sar.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

build/rtl/broadcoil_logic.vvp: rtl/cal_sar.sv rtl/window_ctl.sv rtl/broadcoil_logic.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s broadcoil_logic -o $@ $^

sim: rtl layout
	$(SIGNOFF) sim $(CONFIG) system --corner $(CORNER)

test: rtl layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Both configurations run whole, side by side; the target fails if either does not pass.
signoff: rtl layout
	mkdir -p build
	( $(SIGNOFF) run $(ZCD_CONFIG) > build/signoff-zcd.log 2>&1; echo $$? > build/signoff-zcd.rc ) & \
	status=0; $(SIGNOFF) run $(CONFIG) || status=1; wait; \
	echo "== signoff run $(ZCD_CONFIG)"; cat build/signoff-zcd.log; \
	[ "$$(cat build/signoff-zcd.rc)" = 0 ] || status=1; exit $$status

# block benches are plain decks, run at a product corner by benches/run_block.sh
bench: rtl
	bash benches/run_block.sh $(B) $(CORNER)

offset: rtl layout
	$(SIGNOFF) sim $(CONFIG) offset --corner $(CORNER)

clean:
	rm -rf build spec

# ---- review runs (make targets, not rows; results in docs/review.md) ----------------
REVIEW_SIM = $(SIGNOFF) sim $(CONFIG) system --corner tt
REVIEW_SIM_FF = $(SIGNOFF) sim $(CONFIG) system --corner ff_hot

# R1: a window at every vC peak (N = 1) against every third (N = 3, make sim)
review-n1: rtl layout
	$(REVIEW_SIM) --at nstrap=1 --out build/review/n1

# R5 (at ff_hot): after 30 us, EN falls at the first rising edge of zcd_s (a vC peak), or
# 15 ns after the first window opens (the current peak), and rises 5 us later
review-en-vcpeak: rtl layout
	$(REVIEW_SIM_FF) --at trig=1 --at t_arm=30e-6 --out build/review/en_vcpeak
review-en-ipeak: rtl layout
	$(REVIEW_SIM_FF) --at trig=2 --at t_arm=30e-6 --out build/review/en_ipeak

# R4: a 50 ns, 30 mA current pulse into LA just after calibration ends (a zcd_s glitch)
review-glitch: rtl layout
	$(REVIEW_SIM) --at iglitch=0.03 --out build/review/glitch

# R8: no EMF at all: the receiver must idle safely
review-no-emf: rtl layout
	$(REVIEW_SIM) --at emf=0 --out build/review/no_emf

# Second review, case 1: about 2 mV of offset on zcd_s (tests/cases/zcd_s_offset_2mv.patch,
# applied to a copy of the sources in build/review/zcd_s_offset/tree)
ZSOS := build/review/zcd_s_offset
review-zcd-s-offset:
	rm -rf $(ZSOS)/tree && mkdir -p $(ZSOS)/tree
	cp -r ip benches rtl signoff layout Makefile $(ZSOS)/tree/
	patch -p1 -d $(ZSOS)/tree < tests/cases/zcd_s_offset_2mv.patch
	$(MAKE) -C $(ZSOS)/tree rtl layout
	cd $(ZSOS)/tree && $(SIGNOFF) sim $(CONFIG) system --corner tt --out ../run

# The system bench at tt over the coil's series resistance (3.0 to 4.5 ohm) and CLK's high time
# (45 to 55 %): every run must finish with its figures. Runs NAME = r<ohm>_d<share>, each in
# build/sweep/NAME with the sign-off's exit status in build/sweep/NAME.rc (a run whose .rc exists is not run
# again: remove build/sweep to start over); `make -j2 sweep-coil-clock` runs two at once (about
# 15 CPU-minutes a run). The summary prints each run's exit status and the post-processor's
# figures from its waveforms (efficiency also against the coil's own P_O', which scales as
# 1/R_SER), and fails if any run stopped (timestep too small) or gave no figures.
SWEEP_RUNS ?= r3.0_d0.50 r4.5_d0.50 r3.14_d0.45 r3.14_d0.55 r3.0_d0.55 r4.5_d0.45 r3.5_d0.50 r4.0_d0.50
sweep_rser = $(patsubst r%,%,$(word 1,$(subst _, ,$(1))))
sweep_duty = $(patsubst d%,%,$(word 2,$(subst _, ,$(1))))

build/sweep/%.rc: | rtl layout
	mkdir -p build/sweep
	rm -rf build/sweep/$*
	$(SIGNOFF) sim $(CONFIG) system --corner tt --at rser=$(call sweep_rser,$*) \
	  --at clk_duty=$(call sweep_duty,$*) --out build/sweep/$* > build/sweep/$*.log 2>&1; \
	  echo $$? > $@

sweep-coil-clock: $(addprefix build/sweep/,$(addsuffix .rc,$(SWEEP_RUNS)))
	@status=0; for r in $(SWEEP_RUNS); do \
	  raw=$$(find build/sweep/$$r -name system.raw | head -1); \
	  rser=$$(echo $$r | sed 's/^r\([^_]*\)_.*/\1/'); \
	  echo "== $$r: sign-off exit $$(cat build/sweep/$$r.rc) (1 also when a row is missed)"; \
	  if grep -qh "imestep too small" build/sweep/$$r.log $$(find build/sweep/$$r -name run.log); then \
	    grep -h "imestep too small" $$(find build/sweep/$$r -name run.log) | head -2; status=1; fi; \
	  if [ -n "$$raw" ] && $(PYTHON) benches/system_post.py $$(dirname $$raw) > build/sweep/$$r.figures; then \
	    grep -E "^(t_cal_us|t_start_us|eff_pct|reverse_pct|i_ctrl_ua|n_windows|missed_windows|pin_min_v|pin_max_v|step_min_ps) =" build/sweep/$$r.figures; \
	    awk -v r=$$rser '/^eff_pct =/ {printf "eff_own_pct = %.4g (of this coil'"'"'s own P_O'"'"')\n", $$3*r/3.14}' build/sweep/$$r.figures; \
	  else echo "   no figures"; status=1; fi; \
	done; exit $$status

include benches/zcd.mk
include layout/layout.mk

.PHONY: review-n1 review-en-vcpeak review-en-ipeak review-glitch review-no-emf review-zcd-s-offset

# ---- CLK's duty cycle: the window's timers are trimmed over whole CLK periods ------------------
# The window bench at CORNER with CLK high for 30 and 70 % of its period, each on a copy of the
# bench with clk_duty set (build/review/window-duty-0.3 and -0.7); 50 % is `make bench B=window`.
WDUTY := build/review/window-duty
review-window-duty: rtl
	set -e; for d in 0.3 0.7; do \
	  t=$(WDUTY)-$$d; rm -rf $$t; mkdir -p $$t/build; \
	  cp -r ip benches $$t/; cp -r build/rtl $$t/build/; \
	  sed -i "s/^\.param clk_duty=.*/.param clk_duty=$$d/" $$t/benches/window.sp; \
	  grep -q "^\.param clk_duty=$$d$$" $$t/benches/window.sp; \
	  echo "== window bench, $(CORNER), clk_duty $$d"; \
	  (cd $$t && bash benches/run_block.sh window $(CORNER)); \
	done

# The system bench at tt with CLK high for 30 and 70 % of its period (about 25 CPU-minutes each).
review-duty: rtl layout
	$(REVIEW_SIM) --at clk_duty=0.3 --out build/review/duty30
	$(REVIEW_SIM) --at clk_duty=0.7 --out build/review/duty70

.PHONY: review-window-duty review-duty

# ---- the window's current floor (design review of the closed corners, G3) ------------------
# The floor bench (row floor_reverse_charge) at CORNER: a decaying tank with no carrier.
floor: rtl layout
	$(SIGNOFF) sim $(CONFIG) floor --corner $(CORNER) --out build/floor/$(CORNER)

# The system bench at tt with the carrier removed from 25 to 45 us (run to 80 us), and at EMF
# 50, 80 and 100 mV; the post-processor prints each window's charge account and the lc_* figures.
review-carrier-gap: rtl layout
	$(REVIEW_SIM) --at t_emf_off=25e-6 --at t_emf_on=45e-6 --at t_stop=80e-6 --out build/review/carrier_gap
review-emf50: rtl layout
	$(REVIEW_SIM) --at emf=0.05 --out build/review/emf50
review-emf80: rtl layout
	$(REVIEW_SIM) --at emf=0.08 --out build/review/emf80
review-emf100: rtl layout
	$(REVIEW_SIM) --at emf=0.1 --out build/review/emf100
review-low-current: review-carrier-gap review-emf50 review-emf80 review-emf100

.PHONY: floor review-carrier-gap review-emf50 review-emf80 review-emf100 review-low-current

.PHONY: sweep-coil-clock
