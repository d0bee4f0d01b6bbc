# Common-mode spike at the amp_rst release

When amp_rst falls, the output common mode dips by 9 to 19 mV for about a nanosecond and is back within 2 mV of its level 10 ns later. Both outputs move together, so the differential output moves by less than 0.03 mV. At every corner except fhl the dip crosses the 10 mV band.

| Corner | CM dip | Outside the band |
|---|---|---|
| tt | -14.6 mV | 0.3 ns |
| ss | -12.8 mV | 0.3 ns |
| ff | -16.6 mV | 0.4 ns |
| fhl | -8.9 mV | never |
| sfc | -18.9 mV | 1.0 ns |

The first version of `cm_settle_us` took the last entry of the CM into its band anywhere in the record. Because of the dip it read 41.00 us at cnt = 0 at every corner, which is just the amp_rst release 41 cycles after bias_en, and the margin to cm_rst came out at -8 cycles. That figure timed the sequencer again instead of the amplifier.

What the cm_rst release needs is a CM that has settled before the bridges open, so `cm_settle_us` now ends at the entry into the band that still holds when cm_rst falls. If the CM is outside the band at that moment, its last entry in the record is taken, as for `wake_us`, and the margin goes negative. The dip itself stays inside `wake_us`, which takes the last entry of both errors over the whole record: at tt and cnt = 0 it reads 43.7013 us against a release at 43.7005 us. We have not traced the dip to a device. It lasts 0.3 to 1 ns against the 1 MHz clock, and no row is near it.

Figures here are from `signoff sim signoff/raife.toml wake --corner C --at cnt=0` on the extracted core, before the bench was made faster, with the record read by the new script.
