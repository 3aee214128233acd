# Design notes

Failures met while building the first cut, each with its cause and the fix that the design now carries.
Figures are from the schematic, at the bench and corner named.

## Retimer latches under 0.45 V collector-emitter

The first retimer gave a smallest VCE of 0.438 V at tt and 0.375 V at ff_hot (clock_retimer bench). The
worst device was not a conducting one. While a latch's clock device is off, the common emitter of its idle
pair floats up to a microamp-level Vbe (about 0.62 V at ff_hot) under the top base, and the collector sits
only the swing below VDD. We added a 500 ohm rppd bleed between the data-pair and latch-pair emitters of
each latch, which keeps the idle pair near 0.2 mA at no extra supply current (0.452 V at ff_hot). The latch
swing while running was also 0.26 to 0.275 V, above its operating-point value, so the load went from 122
to 110 ohm, which gave 0.478 V at ff_hot. A held bit that disagrees with the data now loses about 12% of its
swing, so the retimer output amplitude depends slightly on the data.

## Plusargs with "=" in d_cosim

`sim_args` with `+pattern=pam4` failed because ngspice parses the `=` as a parameter. The stimulus takes a
bare plusarg (`+pam4`) and tests `eye8` before `eye`, since Icarus matches plusargs by prefix.

## Icarus and the stimulus module

A `case` on a `string` failed at run time and unpacked array parameters are not supported in Icarus. The
pattern name is a packed vector and the map uses plain `assign` statements.

## d_cosim delay

A d_cosim delay of 0.1 ps is below ngspice's 1 ps minimum. The model uses 1 ps and the stimulus launches
each symbol 9.5 ps early (d_cosim delay, cell-1 buffer, half the bridge edge), so that lane transitions are
centred on the falling clock edge.

## Complementary lanes from one bridge

A dac_bridge with its levels swapped steps at once instead of ramping, which put the n lanes 7.5 ps early.
The n side now comes from d_inverter models with the same delays into an ordinary bridge.

## Lost vectors after linearize

In the drive_check deck the expected-code vector vanished after `linearize`, which starts a new plot. It is
now built after `linearize`.
