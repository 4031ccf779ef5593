# Sizing

The sizing package turns a current and a gm/ID (or Vdsat) target into a transistor width for every device of runhallbias. It reads gm/ID tables of sg13_hv_nmos and sg13_hv_pmos that ngspice builds from the IHP SG13G2 models at the four project corners, and it sizes the passives and the en inverter from formulas and a delay table. Every target is kept in `sizing/budgets.py`, which you edit to change a design.

## Building the tables

Run this from the project root:

```
python3 -m sizing tables --out build/sizing
```

You need ngspice and the kit under `$PDK_ROOT/ihp-sg13g2` (the default `PDK_ROOT` is `/opt/pdk`). The build starts one single-threaded ngspice process per sweep, two at a time, and takes about 10 s on two cores. Add `--keep-work` to keep the decks and logs. The decks of a failed run are always kept, and their folder is named in the error.

| file | contents |
| --- | --- |
| `sg13_hv_nmos_<corner>.csv`, `sg13_hv_pmos_<corner>.csv` | ID/W, gm/ID, gds/ID, Vdsat, PSP vdss and Cgg/W against Vgs, W 10 um, Vds 1.0 V, at L from 0.45 um to 10 um |
| `inverter_delay_<corner>.csv` | rise and fall delay (50% to 50%, 5 ns input edge) of an hv inverter with Wp = 2.5 Wn against Wn and a load of 10 fF to 20 pF |

The pmos voltages are given as magnitudes. The `vdsat_v` column is 2/(gm/ID), and the PSP value is kept beside it as `vdss_v`. gds comes from the model operating point. Note that at large Vgs the device leaves saturation at Vds 1.0 V, so rows with gm/ID below about 2 are in triode.

## Sizing the blocks

```
python3 -m sizing blocks --tables build/sizing --csv build/sizing/blocks.csv
```

For each device, ID/W is interpolated at the target gm/ID for the given L and corner, and W = ID/(ID/W) is rounded up to 0.1 um. If the entry has an area floor, W is raised to meet it, or L is raised at the same gm/ID when the entry says `floor_by="l"`. A corner of `"worst"` takes the largest W over the four corners. The printout gives W, L, W*L, gm/ID and Vdsat at typical and at the target corner (both read at the final W), gm at typical and the reason, one table per block. `--csv` writes the same results to a file.

The passives follow the formulas at the end of `budgets.py`. A Miller capacitor is gm1/(2 pi GBW) and a nulling resistor is a factor over gm2, both with the typical gm of the named device. A kick capacitor is Cg x/(1 - x). Every capacitor is drawn as cap_cmim at 1.5 fF/um2, split into the fewest equal squares that each stay within the kit's MIM.g limit of 5625 um2 per MIM device (a 75 um square). The side is rounded up to the 5 nm layout grid and is at least 1.145 um, which meets MIM.a (1.14 um width) and MIM.f (1.3 um2). The printout gives the count, the side and the capacitance drawn, for example `cap_cmim 2 squares of side 57.835 um` for 10.03 pF, and a capacitance that is not positive raises an error. rppd lengths use 260 ohm/sq and leave out the head resistance, which makes a 1 kOhm unit at w 8 um read about 0.7% high in simulation. The en inverter is the smallest Wn whose slower edge meets the target delay at the load.

Lengths between table lengths are interpolated as log value against log L, which is exact for the square law. A target outside the table raises an error instead of extrapolating, and so does a missing or malformed table.
