# Power-down and overload recovery

## Power-down

The pin pd turns the whole filter off. With pd high every block draws no bias current, every bias line sits at the level that turns its devices off, and every integrator node and output is held at a known level, so that the filter wakes up from the same state each time. The decode sits in the top as standard cells (two sky130_fd_sc_hd__inv_2 and four sky130_fd_sc_hd__nor2_1) and gives these signals:

| Signal | Logic | Drives |
|---|---|---|
| normal | not (tm or pd) | en of G_in, G_s, G_23 and G_32 |
| active | not pd | en of G_21, G_12 and G_l |
| test | tm and not pd | tm of the bias generator, comparator and kick source |

pd overrides tm. In power-down every transconductor has en low, so its tails are off and its loads held off by the cell's own switches. The bias generator opens the switch between iref and its reference diode and pulls the diode node and vcm to vss and vbc to vdd. vbp goes to vss and vbn to vdd, the opposite of the levels that turn their devices off: each P unit is then fully on and holds its own drain at vdd behind a cascode that is off, and each N unit of the generator and of the CMFB amplifiers is on and holds its stack, tail or branch node at vss below a device that is off. No current flows, and no node is left between two off devices, where only leakage would set its level. The transconductors take neither line while en is low, and each one holds the midpoint of its resistor and both input cascode sources at vdd, so its input devices are off. vbk and vbq follow test, which is low. Each CMFB amplifier holds vcmfb at vss and, with its hold input (pd itself), both of its outputs at vss. Every integrator node and both outputs are therefore at vss in power-down, whatever tm is.

A test that overlaps power-down therefore starts from rest. Started while pd is high, it sees no comparator change, and the controller ends it after its 512-cycle arming window with count 0 and span 0, then holds done until test_mode falls: a clean reject. If pd falls while tm is still high, the resonator starts from node 2 at zero difference with no kick, so it either stays quiet for the rest of the window or grows from the cells' offsets until the kick source's own limit holds it, the same ring as in a normal test. A tester should leave power-down first and then raise tm, so that the kick starts the ring.

The row wake_ring holds node 2's peak in the 40 us after pd falls with tm high at or below 160 mV at every corner. The kick source's limit is 120 to 124 mV peak on node 1 (kick bench), about 155 mV on node 2, and a normal test ends its window at 139 to 143 mV. An earlier design held node 2 a whole supply apart in power-down with tm high, to start the ring by itself, and node 2 then rang at 880 to 1060 mV peak 20 to 40 us after pd fell, a saturated resonator whose count no longer follows the edge (design review F1). The logic bench checks the same with the model at each corner: the frame of a test started in power-down, and node 2 within 0.16 V with done held for 300 cycles after pd falls with test_mode high.

### The reference current in power-down

The chip need not stop its reference. In power-down the bias generator disconnects iref from its diode and pulls the pin to vdd with a minimum-size pfet. A reference sourced from vdd (a pfet mirror output, for example) then has no voltage across it and delivers nothing, and an ideal source, as in the testbenches, sinks its current straight back into vdd at no cost to the supply. Where the chip does stop the reference, the pin simply sits at vdd.

### Figures

| Figure | typical | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| Supply current in power-down at code 8, larger of tm low and tm high | 0.0048 uA | 0.0013 uA | 0.29 uA | 1 uA (pd_current) |
| Wake-up, pd falling to every node within 10 mV of its final value | 11.5 us | 12.8 us | 10.3 us | 20 us (wake_up) |
| Node 2 peak in the 40 us after pd falls with tm high | 0.51 mV | 0.41 mV | 0.60 mV | 160 mV (wake_ring) |

These are from the power_down bench in the CI run of commit 6ab4fd5 on a fresh clone (2026-12-23, 23:31 to 23:56 UTC, `signoff run signoff/jullowpass.toml`), with every block drawn and extracted. The current was not broken down by block in the whole filter. The bias generator alone draws 0.9 nA, 0.04 nA and 80 nA in power-down at the three corners (row bias_generator_pd_current in its own configuration, same run), most of the rest at fast_hot is the leakage of the seven cells' off devices. Wake-up takes about as long as start-up from a supply ramp (9 to 12 us in the same run), and about 2 us less than with the earlier power-down levels (13.0 to 13.6 us in the CI run of 1838683); what shortened it was not measured. With every node held at vss, node 2 stays within a millivolt of zero for the 40 us after pd falls with tm high.

The bench holds pd high for 40 us and takes the current over its last 20 us, once with tm low and once with tm high, and then releases pd. The wake-up time is the start-up row's own measure, counted from pd's 10% point, and it includes the same end-state checks (supply current above ten times the reference, every node at vcm and at zero differential).

## Overload recovery

An electrode that moves can overdrive the input by several times its nominal swing. The overload bench drives 1.6 Vpp differential at 10 kHz, four times the nominal 400 mVpp, for two periods (200 us), then the nominal tone, and compares the filter with a run that had the nominal tone all along. The output has recovered once its differential stays within 1% of its peak and its common mode within 10 mV of that run, to the end of a 400 us run, and it must then have held for 100 us. The bench fails if any integrator node's common mode ends more than 10 mV from the reference run, which would be a CMFB loop that has locked up.

| Figure | typical | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| Recovery of the output | 12.1 us | 18.9 us | 9.7 us | 100 us (overload_recovery) |
| Recovery of nodes 1 and 2 | 18.5 us | 22.7 us | 11.9 us | |
| Largest common-mode shift during the overload, code 8 | 5.6 mV | 6.9 mV | 4.4 mV | |
| Output swing in the overload's last period against four times nominal | -2.81 dB | -2.35 dB | -3.32 dB | |

From the overload bench in the same CI run, every block drawn, which gave the same figures as the run before the power-down changes. The overload drives G_in well past its linear range (its degeneration holds a peak of about 0.2 V, against 0.8 V here), so the output is compressed, but every node stays within the CMFB loops' range and at code 8 the common mode moves by a few millivolts only. Recovery is the settling of the ladder's own poles once the drive is back in range.
