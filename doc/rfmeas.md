# rfmeas

rfmeas is the Tcl package that turns the waveforms of the psat, wakeup and share benches into figures. Every deck linearizes its transient onto a uniform grid and writes it with `wrdata` (`wr_vecnames`, `wr_singlescale`), so each table starts with a line of vector names, the first being `time`, followed by one row of numbers per time point. The post scripts in benches/ read those tables with rfmeas and print `name = number` lines. It is plain Tcl 8.6 and needs no compiled extension.

## Reading a table

We read a table row by row and keep only the columns and row ranges a figure needs, so a psat table of 400k rows and 25 columns is read twice (once for `time` and `pav`, once for the windows) in about 16 s with 260 MB resident. Every row is checked on both passes. A table is refused when:

- the file is missing, empty or has no header line,
- a requested column is absent,
- a row has the wrong number of fields or a field that is not a finite number (nan is refused),
- a blank line sits between rows,
- time does not increase, or a step differs from the first step by more than 1e-3 of it.

Note that `wrdata` prints 9 significant digits by default. Past 100 ns the printed time then jitters by up to 4e-3 of a 260 fs step, so a deck that runs longer must `set numdgt=12` before `wrdata`, or the table is refused.

The samples per carrier period are 1 / (dt f0), with dt taken from the first and last time. They must be a whole number within 1e-6 relative, and every DFT window must hold a whole number of periods.

## Harmonics and power

Harmonic n of a window of P periods of S samples is the DFT bin n P, taken with the sum of x_k exp(-j 2 pi n k / S). Its amplitude is twice the bin's magnitude over P S, and its phase is the cosine phase at the window's first sample. The fundamental power into R is A^2 / 2R. The power carried at the fundamental by a voltage and a current is Re(V1 conj(I1)) / 2. DC power is the mean of v i over the window, and a current into the pin counts as positive consumption. PAE is (Pout - Pav) / Pdc with Pav the available input power, and it is refused when Pdc is not positive.

The spur search takes a mixed-radix FFT over 2W periods, so the bins are f0 / 2W apart and f0/2 and its odd multiples fall on bins. Every bin that is not DC or a harmonic of f0 is a candidate, and the largest is reported against the fundamental of the same span. A span whose fundamental is below 1e-9 of its largest tone is refused.

## Drive levels and compression

Consecutive rows whose `pav` agrees within 1e-6 dB form a level, because `linearize` leaves about 1e-10 dB of jitter on a flat PWL. Runs shorter than one carrier period are taken as ramps between levels and dropped. The last 2W periods of a level are two windows of W periods, and a level shorter than that is refused.

The gain is read where the output is Psat - 1 dB. Levels are sorted by drive, the first level at or above Psat - 1 dB is found, and the drive is interpolated in dB between it and the level below. Gain is then (Psat - 1) minus that drive. The order in which levels are given does not matter. A staircase whose lowest level is already at or above Psat - 1 dB has no bracket and is refused.

## Figures

All psat figures use the last window of a level unless the table says otherwise. The Psat level is the level of highest Pout.

| Figure | Bench | Definition |
|---|---|---|
| psat_dbm | psat | highest Pout over the levels, Pout being the fundamental of `vout` into 50 ohm |
| gain_db | psat | transducer gain at Psat - 1 dB, drive interpolated in dB between bracketing levels |
| pae_peak_pct | psat | highest PAE over the levels |
| pae_sat_pct | psat | PAE at the Psat level |
| pdc_mw | psat | mean v i of VPA, VDRV and VBIAS summed, at the Psat level |
| vce_peak_v | psat | highest sample of any `vce_` column over both windows of every level |
| vce_peak_GROUP_v | psat | the same for column `vce_GROUP` |
| settle_db | psat | largest change of Pout between the two windows of any level |
| spur_dbc | psat | largest tone off the harmonics over both windows, against the fundamental, worst level |
| h3_drv_db | psat | third harmonic of `vdrvc` over its fundamental at the Psat level |
| edge_pct | psat | mean 10-90% rise time of `isw` per period at the Psat level, % of the period |
| vdrv_min_v | psat | lowest `vdrvc` at the Psat level |
| eff_stage_pct | psat | fundamental power from `vtop` and `itop` over mean `vpa` `ipa` |
| net_loss_db | psat | fundamental power out of TOP over Pout at the Psat level, dB |
| cas_headroom_v | psat | lowest `vcasb` - `vmidN` over the on-phase (`isw` above half its peak), worst unit |
| vb_NODE_low_v, vb_NODE_sat_v | psat | mean bias node (drv, sw, cas) at the lowest and at the Psat level |
| vb_shift_mv | psat | largest shift of the three bias nodes between those levels |
| vpa_pin_v | psat | mean `vpa` at the Psat level |
| t_on_lo_ns, t_on_hi_ns | wakeup | EN 50% rising crossing to the start of the period after the last one outside 1 dB of final |
| t_on_ns | wakeup | worst of the two drives |
| vce_peak_v | wakeup | highest `vce_` sample over both tables |
| dev_pct | share | largest departure of a unit's mean `icN` from the mean over units, last W periods |

psat also prints its AM-AM table as comment lines (drive, Pout, gain, PAE and DC power per level).

The rise time is measured on each period as if it were circular. The walk starts at the period's highest sample and goes back to the 90% and then the 10% crossing of that period's own range, with linear interpolation, so an edge that straddles a period boundary is measured whole.

For the wake-up time the EN threshold is the midpoint of its lowest and highest samples. The final power is the mean per-period fundamental power of the W whole periods that end before EN's 50% falling crossing. Periods from the one holding the rising crossing onwards are compared with a band of plus and minus 1 dB around it. The output has not settled when any period of that final window is outside the band, and the run is then refused. An output that never leaves the band gives 0 ns.

## Post scripts

The scripts are run from the project root. A relative file name is looked up in `$SIGNOFF_DIR`, or in the current folder when it is not set. F0 is in Hz and W is in carrier periods.

| Command | Default files |
|---|---|
| `tclsh benches/psat.tcl ?FILE? F0 W` | psat.txt |
| `tclsh benches/wakeup.tcl ?FILE_LO FILE_HI? F0 W` | wakeup_lo.txt, wakeup_hi.txt |
| `tclsh benches/share.tcl ?FILE? F0 W` | share.txt |

Every figure is computed before any is printed. On any failure a script prints one line starting with `error:` and exits with 1.

## Procedures

All procedures raise a Tcl error with a message when their input cannot give a figure.

| Procedure | Returns |
|---|---|
| `rfmeas::table_read path ?columns? ?ranges?` | dict with `names`, `rows`, `start`, `step`, `ranges` and `columns`, keeping only the listed columns and `{first last}` row ranges |
| `rfmeas::table_column table name ?first last?` | the column's values, or rows first to last |
| `rfmeas::samples_per_period step f0` | whole samples per carrier period |
| `rfmeas::run_file name` | the path in the run folder |
| `rfmeas::post_arguments arguments defaults usage` | the files, F0 and W of a post script, the default files when only F0 and W are given |
| `rfmeas::figure_lines pairs` | `name = number` lines |
| `rfmeas::post_main command` | prints the command's lines, or one `error:` line and exits 1 |
| `rfmeas::levels values ?shortest?` | `{value first last}` for each run of equal values |
| `rfmeas::windows first last length ?count?` | the last count windows of length rows, as `{first last}` |
| `rfmeas::staircase path f0 periods` | dict with the table's `names`, `samples` a period, the drive `levels` of its pav column and each level's last two `windows` of the given periods; refuses a single level, a repeated level and a level too short for two windows |
| `rfmeas::harmonic values samples ?n?` | amplitude and cosine phase of harmonic n (mean for n = 0) |
| `rfmeas::fundamental_power values samples ?resistance?` | W |
| `rfmeas::cross_power voltage current samples ?n?` | Re(Vn conj(In)) / 2, W |
| `rfmeas::dbm watts`, `rfmeas::watts dbm` | conversions |
| `rfmeas::dc_power voltage current` | mean v i, W |
| `rfmeas::pae pout_dbm pav_dbm pdc` | % |
| `rfmeas::envelope values samples ?resistance?` | fundamental power of every period, W |
| `rfmeas::settling values samples periods ?resistance?` | change between the last two windows, dB |
| `rfmeas::compression_gain pavs pouts ?backoff?` | dict with `gain`, `pav`, `pout` and `psat` |
| `rfmeas::spectrum values` | tone amplitude of every bin up to Nyquist |
| `rfmeas::spur values samples` | dBc and frequency over f0 of the largest non-harmonic tone |
| `rfmeas::rise_times values samples` | 10-90% rise time of each period, fraction of a period |
| `rfmeas::worst pairs ?max or min?` | name and value of the worst pair |
| `rfmeas::above values threshold` | a 0 or 1 mask |
| `rfmeas::extreme max or min values ?mask?` | extreme over the masked samples |
| `rfmeas::crossings values level` | `{position rising or falling}` for each crossing |
| `rfmeas::mean values` | mean |

## Tests

`tclsh tests/run.tcl` runs every file in tests/rfmeas/ and ends with a line `N passed, N failed`. Tests check known answers on synthetic waveforms (a sine's dBm into 50 ohm, a third harmonic's phase, DC power and its sign, a constructed PAE, a trapezoid's rise time against its fall time, spurs at f0/2 and 1.5 f0), the four compression cases (a Psat - 1 dB point 0.1 dB above and below a grid level, in both orders, and a staircase already past it at its first level), worst picks in both orders, and broken tables. Each post script is also run on small tables in tests/cases/, which tests/cases/generate.tcl writes at 16 samples per period. A failing test named in tests/misses, one name and reason a line, is reported but does not fail the run.
