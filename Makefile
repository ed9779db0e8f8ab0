# =============================================================================
# Makefile  Ilosa netlists, RTL and tests
# =============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2

XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS     := $(basename $(notdir $(wildcard xschem/ilosa_*.sch)))
NETLISTS  := $(CELLS:%=build/xschem/%.spice)
RTL       := $(wildcard rtl/*.sv)

.PHONY: all netlists rtl test signoff crossings overload reference clean

all: netlists rtl layout extracted

# -----------------------------------------------------------------------------
# Leaf cells
# -----------------------------------------------------------------------------
# Each batch run gets its own undo store, so parallel runs do not collide.
# An integrator netlist carries its opamp, so every netlist depends on every
# schematic.

netlists: $(NETLISTS)

build/xschem/%.spice: $(wildcard xschem/*.sch) $(wildcard xschem/*.sym)
	@mkdir -p $(dir $@) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(abspath $(dir $@)) $*.sch >/dev/null 2>&1
	@test -s $@

# -----------------------------------------------------------------------------
# Logic
# -----------------------------------------------------------------------------

rtl: build/rtl/ilosa_ncf.vvp

build/rtl/ilosa_ncf.vvp: $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL)

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

# Every configuration is run and the target fails if any verdict or test
# does. The macro's twelve whole-modulator runs set the time, so the macro
# starts first, with twelve runs at once on the eight cores in place of two
# waves of eight; the tests, ota1 and INT1 run beside it, and the macro's
# report follows theirs.
test: all
	status=0; \
	signoff run -j 12 signoff/ilosa.toml > build/ilosa.log 2>&1 & macro=$$!; \
	python3 -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	signoff run signoff/ilosa_ota1.toml || status=1; \
	signoff run signoff/ilosa_int1.toml || status=1; \
	wait $$tests || status=1; \
	cat build/pytest.log; \
	wait $$macro || status=1; \
	cat build/ilosa.log; \
	exit $$status

# Each block's shortest bench at the two corner crossings, outside CI.
# Results land in build/crossings/BENCH/spec/table.md.
CROSSING_BENCHES := ota1_ac ota2_ac ota3_ac int1_settle int3_settle flash noise bias_start

crossings: all
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner cross_cold,cross_hot \
	    --samples 0 --out build/crossings/$$bench || exit 1; \
	done

# Stage-2 overload recovery, one macro run at slow_cold, outside CI.
overload: all
	signoff sim benches/overload.toml mod_overload --corner slow_cold \
	  --out build/overload

# Whole-macro runs at the first build's step settings, outside CI, as the
# reference of the mod_dc figures (design notes, run records).
reference: all
	signoff sim benches/reference.toml mod_reference --corner tt --at vin_fs=0.3141 \
	  --out build/reference/tt
	signoff sim benches/reference.toml mod_reference --corner fast_cold --at vin_fs=0.5 \
	  --out build/reference/fast_cold

clean:
	rm -rf build

# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------
# Magic draws each cell from its script. The GDS then gets the EXTBlock that
# Magic leaves out of rppd.

MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LAYOUTS    := build/layout/ilosa_ota1.gds build/layout/ilosa_int1.gds

.PHONY: layout picture

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/ilosa_draw.tcl layout/extblock.py
	@mkdir -p $(dir $@)
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(abspath $<) > $*.log 2>&1 < /dev/null
	@test -s $@
	$(PYTHON_EXE) layout/extblock.py $@

build/layout/ilosa_int1.gds: build/layout/ilosa_ota1.gds

# -----------------------------------------------------------------------------
# Extracted netlists
# -----------------------------------------------------------------------------
# Each drawn block is simulated from Magic's extraction with its parallel
# fingers merged and its shorted dummies dropped. Magic's extraction comes
# from a copy of the block's configuration without the extracted keys,
# since signoff extract hands back the merged netlist once a cell names it.

EXTRACTED := build/extracted/ilosa_ota1_merged.spice build/extracted/ilosa_int1_merged.spice

.PHONY: extracted

extracted: $(EXTRACTED)

build/extracted/%_merged.spice: build/layout/%.gds $(NETLISTS) signoff/%.toml \
                                signoff/%.limits.toml scripts/merge_fingers.py
	@mkdir -p $(dir $@)
	sed '/^extracted *=/d' signoff/$*.toml > build/extracted/$*.toml
	signoff extract build/extracted/$*.toml $*
	python3 scripts/merge_fingers.py build/extracted/$*.spice $@

# The README picture of INT1, a generated file kept in doc/
picture: build/layout/ilosa_int1.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=doc/int1_layout.png
