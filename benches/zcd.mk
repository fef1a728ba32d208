# Broadcoil: the comparator's longer runs, make targets whose results are recorded (not rows).
# Included from the Makefile; SIGNOFF, CONFIG and the rtl target come from there.
#
#   make zcd-range       the trim over the temperature and supply range (tt, 20 samples each):
#                        search at 27 C 1.8 V, -20 C, 85 C, 1.62 V and 1.98 V, each measured
#                        with the held code at -20, 27, 85 C x 1.62, 1.8, 1.98 V
#   make zcd-range-ss    the same at process ss, search at -20 C 1.62 V (ss_cold) and at 85 C
#                        1.62 V (ss_hot); zcd-range-ff: process ff, search at 85 C 1.98 V
#   make zcd-edges       the offset bench at all four corners, 20 samples: crossing_edges
#                        (output edges on a slow crossing, must be 1) and the offset rows
#   make zcd-noise       the .noise estimate at the four corners (benches/zcd_noise.sp)
#
# The range bench needs a [[bench]] entry; it is kept out of the sign-off configuration (CI
# would run it), in a configuration written here that includes it.

ZCD_OUT      ?= build/zcd
ZCD_SAMPLES  ?= 20
ZCD_JOBS     ?= 2
ZCD_RANGE_CF := $(ZCD_OUT)/range.toml
ZCD_RANGE    = $(SIGNOFF) sim $(ZCD_RANGE_CF) offset_range --samples $(ZCD_SAMPLES) -j $(ZCD_JOBS)

.PHONY: zcd-range zcd-range-ss zcd-range-ff zcd-edges zcd-noise

$(ZCD_RANGE_CF): $(CONFIG) benches/zcd.mk
	mkdir -p $(dir $@)
	printf '%s\n' 'include = "$(CONFIG)"' '' '[[bench]]' 'name = "offset_range"' \
	  'command = "python3 benches/offset_range.py"' 'cell = "zcd"' 'minutes = 20' > $@

zcd-range: rtl $(ZCD_RANGE_CF)
	$(ZCD_RANGE) --corner tt --out $(ZCD_OUT)/range_tt_27c_1v80
	$(ZCD_RANGE) --corner tt --at temp=-20 --out $(ZCD_OUT)/range_tt_m20c
	$(ZCD_RANGE) --corner tt --at temp=85 --out $(ZCD_OUT)/range_tt_85c
	$(ZCD_RANGE) --corner tt --at vdd=1.62 --out $(ZCD_OUT)/range_tt_1v62
	$(ZCD_RANGE) --corner tt --at vdd=1.98 --out $(ZCD_OUT)/range_tt_1v98

zcd-range-ss: rtl $(ZCD_RANGE_CF)
	$(ZCD_RANGE) --corner ss_cold --out $(ZCD_OUT)/range_ss_cold
	$(ZCD_RANGE) --corner ss_hot --out $(ZCD_OUT)/range_ss_hot

zcd-range-ff: rtl $(ZCD_RANGE_CF)
	$(ZCD_RANGE) --corner ff_hot --out $(ZCD_OUT)/range_ff_hot

zcd-edges: rtl
	$(SIGNOFF) sim $(CONFIG) offset --corner tt,ss_cold,ss_hot,ff_hot --samples $(ZCD_SAMPLES) \
	  -j $(ZCD_JOBS) --out $(ZCD_OUT)/edges

zcd-noise:
	for c in tt ss_cold ss_hot ff_hot; do bash benches/run_block.sh zcd_noise $$c || exit 1; done
