# Pailine

Pailine is a 6-bit, 16 GS/s current-steering DAC in IHP SG13G2 for the PAM-4 and PAM-8 modulator driver of
an optical transmitter. It swings 1.6 Vpp differential or more into back-terminated 50 ohm lines from one
3.3 V supply (3.135 to 3.465 V) over 0 to 85 C.

The DAC is a distributed segmented design after "A 6-bit Segmented DAC Architecture With up to 56-GHz
Sampling Clock and 6-Vpp Differential Swing" (Balteanu, Schvan and Voinigescu, IEEE Transactions on
Microwave Theory and Techniques, 2016, sections II and III), with three cells in place of seven. Each cell
holds three current-steering stages weighted 16, 4 and 1, so the 63 units of a code are spread over a short
artificial line. Cell k is clocked and fed (k-1) t_d after cell 1, where t_d = 7.5 ps is the delay of one
line section, so the cell currents add in phase at the far-end load and the backward wave dies in the
near-end termination.

## Block diagram

One side of the differential line is drawn. The other side is the same, with its own termination.

```
             clk1, lanes of cell 1    clk2, lanes of cell 2    clk3, lanes of cell 3
                     |                        |                        |
               +-----------+            +-----------+            +-----------+
               |  cell 1   |            |  cell 2   |            |  cell 3   |
               +-----------+            +-----------+            +-----------+
                     | tap1                   | tap2                   | tap3
 VDD--R_T--L/2-------+--------- L ------------+--------- L ------------+-------L/2---o out --- 50 ohm to VDD

 cell:  clock_buffer -> retimer (x3) -> lane_driver_x16 / _x4 / _x1 -> output_core -> tap
 bias:  iref -> mirror -> vtail, vcg, vbn;  supply divider -> vcas  (shared by the cells)
```

## Results

RESULTS_TABLE

## Ports

| Port | Direction | Level and use |
|---|---|---|
| vdd, vss | supply | 3.3 V (3.135 to 3.465 V) and ground |
| iref | input | 100 uA into the pin, from a current source to vdd |
| clk1p/n, clk2p/n, clk3p/n | input | 16 GHz clock of cell k, 0.5 Vpp a side, AC coupled on chip, delayed (k-1) t_d from cell 1; its source should start at the common-mode level |
| d16_kp/n, d4_kp/n, d1_kp/n | input | lanes of weights 16, 4 and 1 of cell k, CML from VDD (high) to VDD - 0.3 V (low), changing at the clock's falling edge and delayed like the cell's clock |
| outp, outn | output | far-end line outputs. Each needs a 50 ohm load with its DC return to VDD (a DC-blocked or grounded load saturates the output cascodes). The near-end terminations carry up to 18 mA a side |

The code is 16 n16 + 4 n4 + n1, with each count from 0 to 3. A weight used once switches in cell 2, a
weight used twice in cells 1 and 3, and three times in all cells (rtl/lane_map.sv). A lane at 1 steers its
stage's current into outn, so v(outp) - v(outn) rises with the code.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the project's root:

- `make eye` runs the main job: the PAM-4 and PAM-8 eye benches at tt, and draws both eyes into build/eye/eye.png.
- `make check` passes the tests: the measurement scripts' tests, then `signoff run` on each configuration in signoff/.

The project needs these tools on PATH: `signoff` (the sign-off command; only SIGNOFF PASS is signed off),
ngspice 45 with XSPICE and d_cosim, Icarus Verilog, make and Python 3, with the IHP SG13G2 kit under
$PDK_ROOT. `make setup` (which both commands run first) puts numpy, matplotlib and pytest from PyPI into
.venv. One bench runs alone with `signoff sim signoff/pailine.toml BENCH --corner tt`.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one ngspice subcircuit a block; dac_cell and pailine are the levels above; line_inductor.lib models the line's spirals |
| rtl/ | the code-to-lane map |
| benches/ | ngspice decks, the d_cosim stimulus harness, stress probes and the scripts that reduce transient data |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the scripts and the map; tests/cases holds inputs written here |
| doc/ | design review, design notes and run times |
