# DAC pattern of the CCA load

The CCA benches (cca_gain, cca_settle, cca_offset) load the core's outputs with benches/lib/cca_load.sp, a copy of INT1's sampling capacitors and switches. In ph1 the output charges Cs, and in ph2 Cs is driven from the reference as the DAC would drive it. The output therefore starts each ph1 with a kick of a DAC level against its own voltage, and what is left of that kick when ph1e falls is read as part of the output.

In the product the DAC level follows the bitstream, so the kicks average out. The load used to park its plates on refp and 0 V in every ph2, so every kick had one sign in the demodulated output and its settling error read as offset. The plates now swap references in every other modulator cycle, driven by a kit flip-flop that toggles as ph2 falls. The flip-flop holds still in the benches with static phases (cca_ac, cca_noise, cca_loop, cca_rails), where ph2 is low and the DAC switches are off.

## Choice of pattern

Two 50% patterns were tried:

- toggled every cycle (swapped in every other cycle), which is the chop pattern itself, so the amplifier behind CHO sees every kick with one sign;
- toggled every second cycle, which is orthogonal to both DC and the chop pattern.

The kick's error in the demodulated output follows the pattern in both cases, and the part that the amplifier sees with one sign comes back through CHO as chop-rate ripple. Both average to zero over whole periods. cca_offset averages ten consecutive cycles, which is 2.5 periods of the slower pattern, so that pattern leaves a residue that depends on its phase. The pattern that toggles every cycle cancels within any even number of cycles, at either phase.

cca_offset at tt on the schematic, without mismatch:

| Load | Offset (uV) |
|---|---|
| plates parked on refp and 0 V | -0.174 |
| toggled every cycle, swapped in odd cycles | -0.006 |
| toggled every cycle, swapped in even cycles | +0.007 |
| toggled every second cycle, three of its four phases | -0.040, +0.031, +0.041 |

The load toggles every cycle. Its two phases leave -0.006 and +0.007 uV, so the kick no longer shows in the offset, where the parked plates gave -0.174 uV. The 20-sample figures with mismatch are in the note on the merged extracted core.

## Cost

The flip-flop, its gates and the two extra switches add 50 MOS to the load, and the flip-flop switches once a cycle just after ph2 falls. cca_settle at tt on the merged extracted core took 7.6 min with this load against 5.7 min with the parked plates (one core each, on a machine running eight to nine other simulations). An XSPICE toggle behind a bridge and a kit buffer could make the same pattern with fewer devices. It has not been tried.

## Runs

`signoff sim` at tt with a configuration under build/ that includes signoff/nanchop.toml and adds copies of benches/cca_offset.sp, one a load. The patterns in the table were made by a pulse source in the load, with its period and delay as parameters. That source made cca_ac's 400 us settling transient step at every one of its edges: on the extracted core the bench was stopped after 4.7 min of that transient, where it now takes 20 to 26 s in all. The flip-flop replaced it, gave -0.0060 uV (odd cycles swapped, as the table's second row), and was seen to toggle on every ph2 fall (cycles 20 to 24).
