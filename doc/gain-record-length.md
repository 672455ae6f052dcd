# Length of the CCA gain record

cca_gain takes the CCA gain from the demodulated output that Cs1 holds, read 1 ns before each ph1e fall and averaged over the last part of the record (half the record, at most 20 us), at +40 mV and -40 mV after the reset opens. A record may be shorter than 100 us only where its gain agrees with that of a 100 us record within 0.01% at tt, ss_cold and ff_hot. The record is now 8 us.

## Present circuit

Every record now starts from the steady common mode that the DC-path charge sets ("Common-mode shift from DC-path charge"), and the CCA load swaps its DAC plates every other cycle. We ran one 100 us record of each sign at tt, ss_cold and ff_hot on the merged extracted core, and read the 8 us and 30 us gains from the same records over their own windows (`cca_gain.py --record-us 100 --windows 8,30,100 --corner-only --jobs 1`, through `signoff sim` of a scratch configuration that includes signoff/nanchop.toml and names build/extracted/cca_open_merged.spice for cca_open):

| Record | tt | ss_cold | ff_hot |
|---|---|---|---|
| 8 us | 9.981427 (+0.0002%) | 9.983662 (+0.0005%) | 9.978703 (-0.0006%) |
| 30 us | 9.981494 (+0.0008%) | 9.983771 (+0.0015%) | 9.978725 (-0.0004%) |
| 100 us | 9.981410 | 9.983617 | 9.978763 |

The slow fall at ff_hot that set the 30 us record before is gone, so it came from the common mode settling toward its steady level, and an 8 us record holds at all three corners within 0.0006%. The virtual grounds' common mode still moves by 20 to 35 mV over the 100 us (tt -7 mV asked, -9.5 mV after release and -43 mV at the end, as the mean of both signs), which the leak run of the DC path alone does not account for. The gain does not follow it. A 100 us record took 21 to 24 minutes of one core on the loaded machine.

## First comparison

The comparison below was made on the schematic before the steady start, with the load's plates parked on the reference in every ph2.

### Method

We ran one 100 us record at each of the three corners with TMAX 5 ns. The gain that a shorter record would give was read from the same waveform, over that record's own window. A transient does not look ahead, and a 12 us record run on its own at tt gave the same 8 us and 10 us values to seven digits. Its 12 us value differed by 0.0005% (0.0011% at ss_cold, 0.00004% at ff_hot), because the last steps before the stop time are placed differently.

At tt and ss_cold only the +40 mV record was run, and the table gives the output divided by 40 mV. That figure also carries the offset, which moves with the record as well, so it is the stricter test. At ff_hot both signs were run and the table gives the gain as the row measures it.

### Results

Gain at the end of each record, and its difference from the 100 us record:

| Record | tt, +40 mV | ss_cold, +40 mV | ff_hot, both signs |
|---|---|---|---|
| 8 us | 9.970459 (+0.0042%) | 9.983907 (+0.0025%) | 9.733477 (+0.0153%) |
| 12 us | 9.970452 (+0.0042%) | 9.983901 (+0.0024%) | 9.733439 (+0.0149%) |
| 20 us | 9.970402 (+0.0037%) | 9.983883 (+0.0022%) | 9.733082 (+0.0112%) |
| 25 us | 9.970366 (+0.0033%) | 9.983868 (+0.0021%) | 9.732955 (+0.0099%) |
| 30 us | 9.970352 (+0.0032%) | 9.983831 (+0.0017%) | 9.732832 (+0.0087%) |
| 40 us | 9.970318 (+0.0028%) | 9.983864 (+0.0020%) | 9.732584 (+0.0061%) |
| 50 us | 9.970255 (+0.0022%) | 9.983824 (+0.0016%) | 9.732257 (+0.0028%) |
| 100 us | 9.970037 | 9.983660 | 9.731988 |

At tt and ss_cold an 8 us record holds. At ff_hot the gain of both signs keeps falling through the whole record, by 0.015% between 8 and 100 us, and it still moved 0.0006% between 80 and 100 us. Only records of 25 us or more hold there, and 25 us holds by 0.0001%, so the record is 30 us.

We have not separated the cause of the slow fall at ff_hot. The likeliest is the charge that each DC-path closure leaves on the virtual grounds. At ff_hot it pulls their common mode toward 91 mV above the output's, with a time constant near 0.7 ms (5.1 pF against 6.9 nS), and at ff_hot the amplifier's gain depends on its input common mode. The note "Common-mode shift from DC-path charge" gives that charge at every corner. Once it is within its 10 mV, this comparison should be run again, since a shorter record may then hold.

### Time step

TMAX was judged the same way, on 12 us records at +40 mV:

| Corner | TMAX 5 ns | TMAX 10 ns | Difference | Points, 5 ns and 10 ns |
|---|---|---|---|---|
| tt | 9.970499 | 9.970501 | +0.00002% | 9,264 and 8,057 |
| ss_cold | 9.984013 | 9.984024 | +0.0001% | 9,258 and 8,019 |
| ff_hot | 9.736058 | 9.736062 | +0.00004% | 9,392 and 8,178 |

TMAX 10 ns takes 13% fewer points. It saved only 4% of the time (131 s against 137 s of one core at ff_hot), because the clock edges hold the step.

### Cost

A record costs about 9 s of one core for each microsecond simulated, with 2.05 us of reset before release. A 100 us record took 20.6 to 22.3 min of wall time with three runs sharing a loaded machine.

### Runs

All through `signoff sim` with a configuration that includes signoff/nanchop.toml and runs `benches/cca_gain.py` as a command bench over the cells bias, cca_amp, chopper, chopper_n and rseg, schematic:

- 100 us records: `cca_gain.py --record-us 100 --tmax-ns 5 --signs pos --corner-only --no-leak --windows 8,12,16,20,30,50,100` at tt, ss_cold and ff_hot, and the same with `--signs neg` at ff_hot;
- 12 us records: `cca_gain.py --record-us 12 --tmax-ns 10 --signs pos --corner-only --no-leak --windows 8,10,12` and the same with `--tmax-ns 5`, at tt, ss_cold and ff_hot.

The windows that the table lists but the commands do not were read afterwards from the same records with the bench's own `settled_output`.
