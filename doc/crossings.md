# Corner crossings (outside CI)

The specification's corners are tt, ss_hot (ss, 1.71 V, 125 C, res and cap high) and ff_cold
(ff, 1.89 V, -40 C, res and cap low). Four crossings that they do not take are run once a block,
outside CI, by `make crossings` (configuration benches/crossings.toml, which judges no row):

| crossing | process | vdd | temp | res, cap |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | typical |
| ff_hot_lowv | ff | 1.71 V | 125 C | typical |
| ss_rc_low | ss | 1.71 V | 27 C | low |
| ff_rc_high | ff | 1.89 V | 27 C | high |

## Divider (mmd bench, schematic)

Run: `signoff sim benches/crossings.toml mmd --corner C` at commit 94c1573 (citrell_mmd and
citrell_buf as at their last change). Each about 5 minutes on one core.

| crossing | count errors, 145 changes at 1.0 GHz | at 1.5 GHz | clk to div delay (ps) | delay spread over n (ps) | power (mW) |
|---|---|---|---|---|---|
| ss_cold | 0 | 0 | 236.1 | 0.154 | 0.205 |
| ff_hot_lowv | 0 | 0 | 173.1 | 0.858 | 0.227 |
| ss_rc_low | 0 | 0 | 235.1 | 0.184 | 0.211 |
| ff_rc_high | 0 | 0 | 145.5 | 0.176 | 0.263 |

Nothing stopped working; nothing to mend.
