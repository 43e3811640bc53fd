# CDBA sizes: currents in uA, resistors in kohm, capacitors in pF, devices as fingers of W x L um
# The summer and the two integrators share one circuit and differ only in these values.

# SUMMER
dict set cdba(sum) sensor_tail 70 ;# PMOS Xp - Xn pair
dict set cdba(sum) pair_fingers 50 ;# of 4 x 1, a side
dict set cdba(sum) fold 6 ;# cascode current a side
dict set cdba(sum) sensor_load 300e-3 ;# high-impedance outputs to ground
dict set cdba(sum) x_resistor 83
dict set cdba(sum) cm_reference 0.375
dict set cdba(sum) snubber 0 ;# Xp - Xn RC, 0 for none
dict set cdba(sum) buffer_bias 10
dict set cdba(sum) buffer_cap 1 ;# follower's drain to ground
# The integrators' follower of 40 x (4 x 4) um puts a negative conductance on Z1 through its gate
# capacitance and lowers the G4 loop's damping (sizing/tables/g4_attempts.csv)
dict set cdba(sum) follower_fingers 10
dict set cdba(sum) follower_length 1
dict set cdba(sum) pullup_sinks 3 ;# sinks of the replica diode, which set the pull-up's rest current
dict set cdba(sum) pullup_fingers 8 ;# of 4 x 0.5, the class-AB pull-up
dict set cdba(sum) pullup_replica 2 ;# fingers of its replica
dict set cdba(sum) pullup_resistor 1.25 ;# pull-up's degeneration
dict set cdba(sum) pullup_bias 3000 ;# from the replica to the pull-up's gate, 3 us with CB

# INTEGRATOR
dict set cdba(int) sensor_tail 16
dict set cdba(int) pair_fingers 5
dict set cdba(int) fold 2
dict set cdba(int) sensor_load 100e-3
dict set cdba(int) x_resistor 62.5
dict set cdba(int) cm_reference 0.5
dict set cdba(int) snubber 1 ;# 25 kohm and 120 fF
dict set cdba(int) buffer_bias 12
# With 1 pF the LP buffer went into a 29 MHz cycle of 300 mV after a 10 mV input step at -40 C
dict set cdba(int) buffer_cap 2
dict set cdba(int) follower_fingers 40
dict set cdba(int) follower_length 4
dict set cdba(int) pullup_sinks 3
dict set cdba(int) pullup_fingers 8
dict set cdba(int) pullup_replica 2
dict set cdba(int) pullup_resistor 1.25
dict set cdba(int) pullup_bias 3000

# SUMMER COMPENSATION IN THE LOOP
# The summer's G4 loop is unstable without the plate at Z1 (sizing/tables/g4_attempts.csv), so Y stays
# out of the loop until the summer's current path is faster.
dict set compensation plate 1 ;# pF from Z1 to ground, 0 for none
dict set compensation y 0 ;# pF from Xp to O in series with the damping resistor, 0 for none
dict set compensation y_resistor 100 ;# kohm
