MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG = signoff/shaper.toml
LEAVES = $(wildcard leaf/*.mag)
TILERS = tiles/lib.tcl tiles/guard.tcl

.PHONY: all layout extract checks test signoff lock clean swing

all: checks
	signoff sim $(CONFIG) quad --corner tt

layout: build/mag/quad.mag

build/mag/quad.mag: tiles/quad.tcl $(TILERS) $(LEAVES)
	mkdir -p build/mag
	rm -f build/mag/quad.mag build/mag/quad_core.mag
	MAG_OUT=build/mag $(MAGIC) tiles/quad.tcl > build/mag/quad.log 2>&1 || (tail -20 build/mag/quad.log; exit 1)
	test -s build/mag/quad.mag

extract: build/extracted/quad.spice

build/extracted/quad.spice: build/mag/quad.mag cells/quad.spice
	signoff extract $(CONFIG) quad

checks: layout extract
	tclsh checks/layout_check.tcl quad
	tclsh checks/hand_g.tcl

test: layout extract
	tclsh tests/all.tcl

signoff: layout extract
	signoff run $(CONFIG)

# Refreshes the locked limits from the shared lock; the copy is committed
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

swing: extract
	tclsh checks/run_deck.tcl benches/quad_swing.sp build/extracted/quad.spice build/study/quad_swing
