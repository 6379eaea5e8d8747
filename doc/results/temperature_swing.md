# Temperature swing at a fixed band

The band search runs once, when the loop starts, and picks the band from the ring's frequency with
vctrl held at vpre at that temperature. After lock the band stays fixed and the loop follows
temperature with vctrl alone. We take lock as held while the vctrl that puts the ring at N x 50 MHz
stays inside 0.3 to 0.9 V, the window over which the pump is matched and the bands are specified.
Beyond it the loop would drift off, the lock detector would see the fb count slip and a new search
would drop the clock for about 15 us.

The loop holds the whole range of -40 to 125 C at every N from 10 to 19, heated from -40 C, cooled
from 125 C and both ways from 27 C, at each of the four process and supply settings below. Over the
whole range vctrl moves by at most 46 mV at a fixed band and stays at least 130 mV inside the window.

## Bench

`make temperature-swing` runs `benches/temperature_swing.py`. Its deck, `benches/temperature_swing.sp`,
holds the bias block and the ring's merged extraction, with vctrl and the band bits from sources, the
pump's iref diode on icp and 30 fF on ck.

- Each point is one kicked transient from its own operating point. Six periods are read after a
  20 ns settle, with at least 50 steps a cycle, and every ngspice run uses one thread.
- At -40, 0, 27, 85 and 125 C every band is run at vctrl = vpre, which is what the search counts.
  The bands that the search picks are run at 0.3, 0.45, 0.75 and 0.9 V as well.
- The search of `rtl/band_search.sv` is replayed on these frequencies. The count of a band is taken
  as the whole fb periods in 64 reference cycles, and the count's phase can add one.
- The loop is taken as locked at each of the five temperatures in turn. The swing ends where N x 50
  MHz leaves the band's range at 0.3 or 0.9 V, linear in temperature between simulated points.
- vctrl between the simulated levels is interpolated by a monotone cubic. Only the tables use it,
  because the window's ends are simulated points.

| Setting | Process | Supply (V) | Resistors and capacitors |
|---|---|---|---|
| tt | tt | 1.20 | typical |
| ss | ss | 1.20 | wcs |
| ss_low | ss | 1.14 | wcs |
| ff | ff | 1.20 | bcs |

## Results

The figures are from `make temperature-swing` on commit 131d8ee, with no input changed against it.
The CSV's comment lines give the command, the date and a digest of the ring, bias and circuit files.
The run took 28 min on one core.

| Setting | Bands used | vpre at -40 / 125 C (V) | vctrl over every start and temperature (V) | Largest drift at one band (mV) | Least margin to the window (mV) | Held after lock |
|---|---|---|---|---|---|---|
| tt | 1-5 | 0.573 / 0.597 | 0.479-0.699 | 46.0 | 178.8 | -40 to 125 C |
| ss | 2-6 | 0.574 / 0.592 | 0.499-0.666 | 44.9 | 198.8 | -40 to 125 C |
| ss_low | 3-7 | 0.543 / 0.559 | 0.430-0.639 | 33.7 | 129.8 | -40 to 125 C |
| ff | 0-3 | 0.577 / 0.608 | 0.468-0.651 | 46.0 | 168.4 | -40 to 125 C |

The search picks the same band at -40, 27 and 125 C for every N except two at tt (N = 16, bands 4, 4
and 3, and N = 19, bands 5, 5 and 4). vctrl at -40, 27 and 125 C for a loop locked at 27 C, with the
band in parentheses:

| N | tt | ss | ss_low | ff |
|---|---|---|---|---|
| 10 | 0.543 / 0.544 / 0.560 (1) | 0.614 / 0.626 / 0.656 (2) | 0.521 / 0.521 / 0.525 (3) | 0.469 / 0.470 / 0.489 (0) |
| 11 | 0.618 / 0.627 / 0.656 (1) | 0.546 / 0.550 / 0.563 (3) | 0.606 / 0.617 / 0.639 (3) | 0.530 / 0.535 / 0.561 (0) |
| 12 | 0.551 / 0.552 / 0.566 (2) | 0.621 / 0.635 / 0.666 (3) | 0.527 / 0.528 / 0.531 (4) | 0.594 / 0.604 / 0.640 (0) |
| 13 | 0.617 / 0.625 / 0.652 (2) | 0.537 / 0.539 / 0.547 (4) | 0.602 / 0.613 / 0.633 (4) | 0.531 / 0.534 / 0.557 (1) |
| 14 | 0.536 / 0.533 / 0.541 (3) | 0.601 / 0.613 / 0.637 (4) | 0.508 / 0.506 / 0.502 (5) | 0.586 / 0.594 / 0.626 (1) |
| 15 | 0.593 / 0.596 / 0.615 (3) | 0.506 / 0.504 / 0.502 (5) | 0.573 / 0.580 / 0.590 (5) | 0.511 / 0.510 / 0.527 (2) |
| 16 | 0.504 / 0.496 / 0.493 (4) | 0.559 / 0.565 / 0.577 (5) | 0.469 / 0.461 / 0.446 (6) | 0.558 / 0.561 / 0.585 (2) |
| 17 | 0.551 / 0.548 / 0.555 (4) | 0.617 / 0.632 / 0.661 (5) | 0.523 / 0.524 / 0.521 (6) | 0.608 / 0.617 / 0.651 (2) |
| 18 | 0.602 / 0.605 / 0.623 (4) | 0.505 / 0.502 / 0.499 (6) | 0.583 / 0.592 / 0.603 (6) | 0.517 / 0.514 / 0.526 (3) |
| 19 | 0.499 / 0.488 / 0.479 (5) | 0.551 / 0.556 / 0.566 (6) | 0.457 / 0.449 / 0.430 (7) | 0.558 / 0.559 / 0.579 (3) |

## What sets the swing

The tuning curves turn about a point near 0.5 V as temperature changes. At 0.9 V every band in use
runs 6 to 9 % slower at 125 C than at -40 C, while at 0.3 V the change lies between -4 and +4 %, and
near 0.5 V the frequency hardly moves. Three effects meet there: the fixed current, which the bias
block makes from Vgs(M7)/Rg, falls with temperature, the V-to-I current at a given vctrl rises
because the threshold of its input device falls, and the inverters slow down.

The search leaves vctrl at lock between 0.13 V below and 0.10 V above vpre, and vpre moves by only
16 to 31 mV over the range, so the loop always sits near the pivot. The drift is largest where the
loop locks high in its band (vctrl rising on heating, up to 0.70 V at tt) and at the low end of the
fastest bands (ss_low, N = 19 in band 7, falling to 0.43 V at 125 C). Both stay far from the window's
ends, so the fixed-current share needs no change for the temperature swing.

## Not covered

- No loop was run through a temperature ramp. The bench takes the locked vctrl as the point where
  the ring runs at N x 50 MHz, which a loop with a 2 MHz bandwidth tracks at any thermal rate.
- The fast corner at 1.26 V and the other supply and passive crossings were not run.
- The pump was not run outside 0.3 to 0.9 V, so the window is the specified one, not a measured
  limit of the pump.
