# Column runs crawl at ss corners after the first transfer

The first CI run with the drawn core (`.ci/run` on a clean clone of commit 26a97e2, started
13:13 UTC) had not finished its slope runs at ss_cold and ss_hot after 25 minutes, where the
schematic column took at most 416 s. The slope run at ss_cold had reached 2.10 ms of its 5.2 ms
after 20 minutes of CPU, and its log shows steps of about 1.5 ns from 2.103 ms on, just after the
first frame's transfer (DONE), and no retry. The knee runs at ss_cold and ss_hot had reached
9.45 ms of 12.6 ms in the same time. At tt and ff_hot the slope runs finished in about 5 and 6
minutes.

Not a small-signal loop problem: `signoff sim signoff/amilog.toml loop --corner ss_cold` gives
83.3 deg on the extracted core and 85.9 deg with `--schematic`.

Open. Next steps: save the gain stage's internal nodes of the slope deck at ss_cold from 2.09 to
2.12 ms and find the node that moves (class-AB control, the filtered bias gates of the new
amplifier and column sink, or the extracted coupling between X and VOUT), then compare the same
window with `--schematic`.

First look: the CI deck of the slope run at ss_cold, rerun from 0 to 2.1045 ms with every node
saved from 2.1 ms, had 8,889 time points in the last microsecond. The nodes that change direction
most often there are internal nodes of the extracted gain stage's devices and one level shifter's
output stage, each moving by less than 2 mV (at most 1.6 mV, most under 1 mV). That looks like
numerical chatter of small extracted nodes rather than a circuit oscillation; it is not yet
shown which node starts it.
