# ==========================================================================
# records.toml - settings of the supply-noise records
# ==========================================================================
# Read by records/records.py; each setting is { value, source }.

[activity]
clock_period_ns = { value = 2.8, source = "the flow's gcd constraint.sdc for ihp-sg13g2: the period the design is routed for" }
seed = { value = 20261225, source = "fixed seed of the testbench's requests, for repeatable records" }
reset_cycles = { value = 4, source = "reset held four cycles; they are left out of the record" }
vdd_V = { value = 1.2, source = "the kit's core cells at their typical supply (sg13g2_stdcell_typ_1p20V_25C)" }
edges = { value = "rising", source = "a rising net charges from the supply; a falling one discharges to ground" }

[load]
copies = { value = 18, source = "independent gcd blocks: one draws about 0.28 mA, so 18 come near the mean current before scaling" }
copy_seed = { value = 31, source = "fixed seed of the copies' cycle offsets" }
mean_current_mA = { value = 5.0, source = "the regulator's full load (0.5 to 5 mA), all of it switching current on the grid" }

[grid]
supply_V = { value = 1.2, source = "nominal input supply (input range 1.15 to 1.32 V)" }
r_ohm = { value = 0.5, source = "assumed: bumps, package and on-chip grid in series for one small rail (0.1 to 1 ohm)" }
l_nH = { value = 1.0, source = "assumed: a bond wire of about 1 mm, or a few bumps with their package planes (0.1 to 1 nH)" }
c_nF = { value = 5.0, source = "assumed: on-chip decoupling on VIN, about 3.3 mm2 of MIM at 1.5 fF/um2 or less in MOS gates" }

[record]
length_ms = { value = 1.1, source = "at least 1 ms after the settle time" }
step_ns = { value = 0.7, source = "a quarter clock period: a cycle's current is constant within a step, so the grid step is exact" }
settle_us = { value = 100.0, source = "start-up of the grid and the model, left out of every figure" }
