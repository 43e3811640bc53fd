MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG = signoff/shaper.toml
LEAVES = $(wildcard leaf/*.mag)
TILERS = tiles/lib.tcl tiles/guard.tcl

.PHONY: all layout extract checks test signoff lock clean swing sizing resistor-tc budget analysis cdba cdba-loop cdba-loop-check cdba-powerup g4-attempts

# Hand analysis in its own environment; the checks call it through PYTHON
VENV = build/venv
PYTHON = $(VENV)/bin/python
export PYTHON := $(abspath $(PYTHON))

all: checks
	signoff sim $(CONFIG) quad --corner tt

QUADS = quad quad_q
PRIMITIVES = abba_n abba_p mirror_n mirror_p mimarray
CELLS = $(QUADS) $(PRIMITIVES)

layout: $(CELLS:%=build/mag/%.mag)

$(QUADS:%=build/mag/%.mag): build/mag/%.mag: tiles/quad.tcl tiles/row.tcl sizing/params.tcl $(TILERS) $(LEAVES)
	mkdir -p build/mag
	rm -f build/mag/$*.mag build/mag/$*_core.mag
	QUAD_CELL=$* MAG_OUT=build/mag $(MAGIC) tiles/quad.tcl > build/mag/$*.log 2>&1 || (tail -20 build/mag/$*.log; exit 1)
	test -s build/mag/$*.mag

build/mag/abba_%.mag: tiles/abba.tcl tiles/row.tcl sizing/primitives.tcl $(TILERS) $(LEAVES)
	mkdir -p build/mag
	rm -f build/mag/abba_$*.mag build/mag/abba_$*_core.mag
	ROW_DEVICE=$* MAG_OUT=build/mag $(MAGIC) tiles/abba.tcl > build/mag/abba_$*.log 2>&1 || (tail -20 build/mag/abba_$*.log; exit 1)
	test -s build/mag/abba_$*.mag

build/mag/mirror_%.mag: tiles/mirror.tcl tiles/row.tcl sizing/primitives.tcl $(TILERS) $(LEAVES)
	mkdir -p build/mag
	rm -f build/mag/mirror_$*.mag build/mag/mirror_$*_core.mag
	ROW_DEVICE=$* MAG_OUT=build/mag $(MAGIC) tiles/mirror.tcl > build/mag/mirror_$*.log 2>&1 || (tail -20 build/mag/mirror_$*.log; exit 1)
	test -s build/mag/mirror_$*.mag

build/mag/mimarray.mag: tiles/mimarray.tcl sizing/params.tcl sizing/mim_params.tcl $(TILERS) $(LEAVES)
	mkdir -p build/mag
	rm -f build/mag/mimarray.mag build/mag/mimarray_core.mag
	MAG_OUT=build/mag $(MAGIC) tiles/mimarray.tcl > build/mag/mimarray.log 2>&1 || (tail -20 build/mag/mimarray.log; exit 1)
	test -s build/mag/mimarray.mag

extract: $(CELLS:%=build/extracted/%.spice)

build/extracted/%.spice: build/mag/%.mag cells/%.spice
	signoff extract $(CONFIG) $*

# Study tables, parameter file and quad schematics; minutes of simulation, run by hand
sizing: $(VENV)/ready
	tclsh sizing/kit.tcl
	tclsh sizing/quad.tcl
	tclsh sizing/cells.tcl
	tclsh sizing/mim.tcl
	tclsh sizing/dac.tcl tables
	tclsh sizing/loop.tcl -all -tied
	tclsh sizing/loop.tcl -all -tied -float -out sizing/tables/loop_float.csv
	tclsh sizing/loop.tcl -all -out sizing/tables/loop_fixed_g4.csv
	tclsh sizing/loop.tcl -all -tied -param g2_scale=1.5 -param g4_scale=1.5 -param g3_scale=0.5 -param g6_scale=2 -out sizing/tables/loop_fallback_a.csv
	tclsh sizing/loop.tcl -all -tied -param g2_scale=1.25 -param g4_scale=1.25 -param g3_scale=0.8 -param g6_scale=1.25 -out sizing/tables/loop_fallback_b.csv

# CDBA SCHEMATICS AND BENCHES
# Each point of the 15 and each variant is one ngspice worker; the rows meet in the committed tables.
CDBA_CORNERS = tt ss_low_supply_high_rc ff_high_supply_low_rc sf fs
CDBA_POINTS = $(foreach v,sum int,$(foreach c,$(CDBA_CORNERS),$(foreach t,-40 27 85,$(v).$(c).$(t))))
CDBA_CELLS = cells/cdba_sum.spice cells/cdba_int.spice cells/cdba_compensation.spice
CDBA_BENCHES = benches/cdba_op.sp benches/cdba_ac.sp benches/cdba_dc.sp benches/cdba_tran.sp benches/cdba_noise.sp
CDBA_INPUTS = $(CDBA_CELLS) $(CDBA_BENCHES) cells/quad.spice cells/quad_q.spice checks/cdba.tcl sizing/cdba.tcl sizing/loop.tcl sizing/tables/loop.csv

$(CDBA_CELLS) &: sizing/cdba.tcl sizing/cdba_params.tcl
	tclsh sizing/cdba.tcl

build/cdba/rows/offset_%.row: $(CDBA_INPUTS)
	tclsh checks/cdba.tcl -offset $* $@

build/cdba/rows/%.row: $(CDBA_INPUTS)
	tclsh checks/cdba.tcl -point $* $@

cdba: $(CDBA_POINTS:%=build/cdba/rows/%.row) build/cdba/rows/offset_sum.row build/cdba/rows/offset_int.row
	tclsh checks/cdba.tcl -collect build/cdba/rows

# The calibrated loop with the transistor CDBAs at the 15 points, the noise fallbacks where a point misses
# the noise row, and the two start-up runs, in two workers (tclsh sizing/cdba_loop.tcl 8 for eight). Not
# part of make or CI, whose hand checks read the committed tables and which reruns one point below.
cdba-loop: $(CDBA_CELLS) $(VENV)/ready
	tclsh sizing/cdba_loop.tcl

# One point of sizing/tables/cdba_loop.csv rerun and compared with its committed row, with its G4 loop
# against the hand model; CI runs it
cdba-loop-check: $(CDBA_CELLS) $(VENV)/ready
	tclsh sizing/cdba_loop.tcl -check tt 27

# The loop's power-up to 80 us in steps of 1 ns, or 0.5 ns at the two points of the fault report, at the
# 15 points and two RC crossings, and the forced start at tt, 27 C, from the committed loop table's
# controls (tclsh sizing/cdba_loop.tcl -powerups 8 for eight workers). Not part of make or CI: a run of
# 0.5 ns steps takes about an hour on one core.
cdba-powerup: $(CDBA_CELLS) $(VENV)/ready
	tclsh sizing/cdba_loop.tcl -powerups 2

# The summer's G4 loop with other compensations and summer values at four points of the loop table's
# controls, in two workers (tclsh sizing/g4_attempts.tcl 8 for eight). Not part of make or CI.
g4-attempts: $(CDBA_CELLS)
	tclsh sizing/g4_attempts.tcl

# Supply current and noise of the shaper from the committed loop tables; fails while the three CDBAs
# take more than 210 uA at rest or the noise at BP passes its limit at any point
budget:
	tclsh sizing/budget.tcl

# Fails today: ngspice drops the temperature coefficients of the res_xhigh_po body
resistor-tc:
	tclsh sizing/dac.tcl res

$(VENV)/ready: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

WORKED_SETS = tests/fixtures/worked_butterworth.sp tests/fixtures/worked_q10.sp tests/cases/agree_values.sp tests/cases/agree_signed.sp

checks: layout extract $(VENV)/ready
	tclsh checks/layout_check.tcl $(CELLS)
	tclsh checks/hand_g.tcl
	tclsh checks/hand_primitives.tcl
	tclsh checks/hand_mim.tcl
	tclsh checks/polarity.tcl
	for values in $(WORKED_SETS); do tclsh checks/agree.tcl -simulate $$values build/agree/$$(basename $$values .sp) || exit 1; done
	$(MAKE) -j2 cdba
	tclsh checks/hand_cdba.tcl

test: layout extract $(VENV)/ready
	tclsh tests/all.tcl
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/analysis

# The paper's worked sets beside the hand analysis
analysis: $(VENV)/ready
	$(PYTHON) analysis/worked_sets.py

signoff: layout extract
	signoff run $(CONFIG)

# Refreshes the locked limits from the shared lock; the copy is committed
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

swing: extract
	tclsh checks/run_deck.tcl benches/quad_swing.sp build/extracted/quad.spice build/study/quad_swing
