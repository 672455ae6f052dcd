# Merged extracted CCA core

The macro configuration simulates the drawn core, cca_open, from build/extracted/cca_open_merged.spice. `make extracted` writes it in two steps: `signoff extract signoff/cca_core.toml cca_open` gives Magic's netlist (build/extracted/cca_open.spice, which signoff itself would simulate), and layout/merge_extracted.py rewrites that netlist as follows.

- Fingers with the same gate, bulk, width and length, and the same pair of drain and source nets in either order, become one device with `m` set to their count. Each copy takes the mean drain and source areas and perimeters of the fingers, with the sides swapped for fingers drawn the other way round, so the totals are Magic's. The 341 MOS of the full netlist become 173.
- Coupling capacitors under 0.5 fF are moved to ground. The coupling is removed and its value is added to the capacitance to vss of each of its two nets, so every net keeps its total capacitance. A coupling stays in place where both of its nets are signal nets (table below). Of Magic's 2,631 couplings between two nets, 2,100 are under 0.5 fF and 2,077 of those are grounded, so 554 remain.

| Signal nets | Names in the netlist |
|---|---|
| virtual grounds | vgp, vgn |
| amplifier inputs | gp, gn |
| driven outputs | ap, an |
| output-stage drains | dap, dan |
| Cin bottom plates | cip, cin |
| CMFB sense, input and gates | cms, cmi, xamp_cmg, xamp_cmd |
| core outputs | outp, outn |

signoff accepted the merged netlist as the cell's `extracted` netlist in every run below (netgen: "Circuits match uniquely"). Its capacitors add up to 11.56 pF against Magic's 11.41 pF, because a grounded coupling counts once on each of its nets.

`signoff extract` refuses a layout that does not match the schematic, so a slip in the layout alone stops `make extracted` before any bench runs. The planted fault with the Miller capacitors drawn 10 um square is caught there (20 s), not by cca_cm_margin.

## Fingers as m, not ng

The first version wrote each set of fingers as one device with the widths summed and `ng` equal to the count. cca_ac at tt then gave 10.905 MHz against 10.551 MHz on the full netlist (+3.4%), although the settled operating points of the two agreed within 1 uV. Merging the fingers alone gave the same 10.908 MHz, and grounding the couplings alone gave 10.549 MHz. The kit's model passes `ng` to PSP as its number of fingers, and PSP then models one multi-finger device, which is evidently not the same circuit as separate fingers with the same junction areas. We have not traced which term moves. With `m`, each copy is the mean finger and the bandwidth agrees.

With either form a merged set takes one mismatch draw, sized by its total area, where the full netlist draws each finger apart. The schematic, with its multi-finger devices, also draws once a device, so the samples of the two extracted netlists do not match one to one, and only the statistics are compared.

## Comparison with the full extraction

At tt, with the CCA load that toggles its DAC plates every cycle (the note on the DAC pattern of the CCA load):

| Figure | Full extraction | Merged | Difference | Agreement needed |
|---|---|---|---|---|
| cca_ac, f3db | 10.551 MHz | 10.5485 MHz | -0.024% | 1% |
| gain, 8 us records | 9.981900 | 9.981405 | -0.005% | 0.01% |
| cca_offset, mean of 20 samples | -0.055 uV | -0.176 uV | -0.12 uV | 1 uV |
| cca_offset, 3 sigma of 20 samples | 1.670 uV | 1.373 uV | -0.30 uV | 1 uV |

The cca_offset row on the merged core is therefore -1.55 to +1.20 uV (mean -3 sigma to mean +3 sigma) at tt, and -1.72 to +1.61 uV on the full extraction. The sample standard deviation is taken, as signoff takes it.

The gain was compared on 8 us records after release (`benches/cca_gain.py --record-us 8`), not on the row's 30 us, to fit the time we had. Both netlists ran the same record, and the note on the gain record length found the 8 us gain within 0.0042% of a 100 us record at tt.

Other rows at tt on the merged core, as signoff/nanchop.toml now runs them: cca_gain 9.981470 on its 30 us records (8.0 min, two runs side by side), cca_settle 10.156 us (virtual grounds 5.1 mV from the output common mode at release), cca_noise 20.47 nV/rtHz, cca_dm_margin 92.74 deg and cca_cm_margin 57.44 deg (91.28 and 50.03 deg at ff_hot). At ss_cold, ss_hot and ff_cold cca_loop gave 93.50, 94.38 and 91.10 deg differential and 62.28, 58.85 and 54.97 deg common-mode margin.

The planted fault that draws the CMFB degeneration resistor 4.5 um in both the schematic and the layout rebuilds the merged netlist from its layout (`make cells layout extracted`) and is caught by cca_cm_margin at every corner on it: 27.59 deg at tt, 31.00 at ss_cold, 27.58 at ss_hot, 27.03 at ff_cold and 21.32 at ff_hot (a patched copy under build/, `signoff sim signoff/nanchop.toml cca_loop`).

## Cost

Wall time of one run on one core, on a machine running eight to nine other simulations:

| Bench at tt | Full extraction | Merged |
|---|---|---|
| cca_ac (settling transient and .ac) | 26 s | 20 s |
| cca_loop | 2.3 min | 1.7 min |
| gain, two 8 us records one after the other | 9.6 min | 5.6 min |
| cca_offset, a sample | 4.4 to 5.2 min alone, over 10 min with two beside it | 2.7 min |
| cca_settle | not run | 7.6 min |

## Runs

Every figure comes from the extracted layout of the drawn core, with the bias from its extracted netlist, through `signoff sim`. The full extraction ran from a configuration under build/ that holds signoff/nanchop.toml as it was before the core was given its layout, with cca_open given `layout = "build/gds/cca_open.gds"` and `parasitics = "c"`. The merged netlist ran from the same configuration with `extracted = "build/extracted/cca_open_merged.spice"` added, and from the present signoff/nanchop.toml, which is the same.

- The gain ran as an extra command bench in those configurations, `python3 benches/cca_gain.py --jobs 1 --record-us 8 --no-leak`.
- The offset ran as `signoff sim CONFIG cca_offset --corner tt`, which runs the row's 20 samples with seeds 1 to 20. On the full extraction, samples 11 to 18 ran past the bench's 10 minutes while the machine was busy and were stopped, so samples 11 to 20 were run again from the decks that signoff had written (the same seed line), with ngspice alone in their run folders. The merged netlist ran all 20 under signoff, with the time limit raised to 40 minutes in the scratch configuration.
- The variants that located the bandwidth error (fingers merged alone, couplings grounded alone, fingers as `m`) were netlists written by copies of the script under build/.
