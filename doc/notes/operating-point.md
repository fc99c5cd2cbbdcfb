# Operating points

## Failure

Three crossing runs of commit 88c1f61 found no operating point, and after the ladder and CE change the noise bench found none at typical (`signoff sim signoff/elmtaper.toml noise --corner typical`, core extracted). Each log starts with "The temperature limiting function received NaN" in the first iteration, and then dynamic gmin, true gmin and source stepping all fail.

## Cause

The message comes from the limiter on the thermal node of the self-heating npn13G2 (the kit's VBIC card, level 9, with `rth` set by `selft`). At the start of every operating point, ngspice puts each VBIC device at the same state whatever its node voltages are: Vbe at the device's critical voltage, the base-collector junction reversed by the same amount, and no heating. The next Newton iterate of the thermal node is then the linearised power times `rth`, taken from that state and not from the bias, and it can leave the range of the limiter.

Which device brings it was found on the operating point of the noise deck at typical, run alone, by switching self-heating off (`selft=0`) on halves of the 290 npn13G2 of the design until one was left (`/tmp` decks, not kept):

- With the nodesets of commit c674486 (references, bias cell, outputs and cascode bases only), a single unit of the CE pair with self-heating on, all others off, brings the NaN. The CE nodes (e2, s, x) then start at 0 V.
- With the ladder and cascode nodes held near their bias as well, a single EF1 unit brings it. So any one device far enough from the initial state does, and there is no single culprit to mend in the circuit.
- With self-heating off everywhere, no NaN appears.

The NaN alone is not fatal: the limiter sets the step to zero and goes on, and most runs then converge in dynamic gmin stepping. What failed was the plain Newton attempt that ngspice makes first. When it meets the NaN it can end in a state from which every later stepping method fails. The same deck with its sources written as voltage sources instead of controlled sources converged, which shows how close to the edge each run was.

## Fix

Both in `benches/nodeset.inc`, so every bench that needs an operating point gets them at every corner, with the configuration's own solver settings:

- The follower and cascode nodes are held near their bias as well (e1 at vdd - 0.82 V, e2 at vdd - 1.64 V, the CE emitters and switch nodes at vdd - 2.44 V, the CB emitters at 0.757 vdd - 0.88 V), so that the first iterates stay small.
- `.option noopiter` skips the plain Newton attempt and starts from dynamic gmin stepping, which recovers from the NaN; true gmin and source stepping stay as fall-backs.

The noise bench at typical now converges and gives 7.92 dB (`signoff sim signoff/elmtaper.toml noise --corner typical`, core extracted). The start changes where the solver begins, not the circuit: the worst figure of every row in `signoff run signoff/elmtaper.toml` after the change agrees with the run before it to the three or four digits kept from that run (for example 15.89 GHz high-range bandwidth at slow_hot, 0.975 offset yield, 198.9 mW). Only that agreement was checked, not each figure to its last digit.

## Coverage

- Five sign-off corners: every bench, `signoff run signoff/elmtaper.toml`.
- Crossings: all 130 runs of `make crossings` (13 benches at 10 corners) found their operating point; the table is in the note on crossings. The `follower_zin` bench, added later, found its operating point at all ten crossings and at all 27 grid points (`signoff sim studies/crossings/crossings.toml follower_zin` and `signoff sim studies/grid/grid.toml follower_zin`, core extracted). At rbcs_tslow_cold_high (ss, bcs passives, wcs npn13G2, 3.6 V, -40 C) dynamic gmin stepping failed in ten benches and true gmin stepping then converged; every other corner converged in dynamic gmin stepping.
- Grid: `make grid JOBS=6` ran the same 13 benches on 27 points (tt, ss and ff, each with its own passives and npn13G2, at 3.3, 3.45 and 3.6 V and at -40, 27 and 125 C), from `studies/grid/grid.toml`, in 1193 s. All 351 runs found their operating point. At nine points dynamic gmin stepping failed in some benches and true gmin stepping then converged.

The grid table, as `make grid JOBS=6` printed it on the present circuit (core extracted, other blocks as schematics):

| corner      | gain_high (dB) | bandwidth_high (GHz) | gain_low (dB) | bandwidth_low (GHz) | function_corners (dB) | overshoot_high (%) | vce_max (V) | overshoot_low (%) | vce_max_low (V) | cmfb_phase_margin (deg) | startup (mV) | vce_max_powerup (V) | input_return_loss (dB) | noise_figure (dB) | compression_high (dB) | step_tail (%) | model_gain_high (dB) | operating point |
| ----------- | -------------- | -------------------- | ------------- | ------------------- | --------------------- | ------------------ | ----------- | ----------------- | --------------- | ----------------------- | ------------ | ------------------- | ---------------------- | ----------------- | --------------------- | ------------- | -------------------- | --------------- |
| tt_3v30_m40 | 16.78751       | 20.98932             | 8.294675      | 38.06012            | 16.2805               | 0.0484553          | 1.29652     | 3.30534           | 1.11688         | 82.26715                | 5.68161      | 1.40846             | 12.93924               | 6.868833          | -2.637736 MISS        | 0.264158      | 17.04438             | all 13 benches  |
| tt_3v30_27  | 16.36469       | 20.06808             | 8.266437      | 33.84822            | 16.0478               | 0.0708515          | 1.19469     | 3.59373           | 1.02469         | 84.9415                 | 5.95243      | 1.28954             | 12.82272               | 7.89903           | -1.523882 MISS        | 0.0484023     | 16.65486             | all 13 benches  |
| tt_3v30_125 | 15.63108       | 18.26996             | 8.206685      | 27.85744            | 15.4483               | 0.229387           | 1.10023     | 3.4769            | 1.016           | 88.11234                | 6.89638      | 1.10533             | 12.55975               | 9.262658          | -0.7974465            | -0.274227     | 15.96214             | all 13 benches  |
| tt_3v45_m40 | 16.80315       | 21.25055             | 8.302049      | 38.58756            | 16.3087               | 0.0451388          | 1.19845     | 3.10847           | 1.01564         | 80.22281                | 4.45557      | 1.40861             | 12.94026               | 6.891285          | -2.574625 MISS        | 0.264837      | 17.06158             | all 13 benches  |
| tt_3v45_27  | 16.3771        | 20.33528             | 8.2739        | 34.32201            | 16.0678               | 0.0692468          | 1.19758     | 3.42929           | 1.01161         | 82.92625                | 3.89282      | 1.28968             | 12.8241                | 7.922405          | -1.4392 MISS          | 0.0359015     | 16.66938             | all 13 benches  |
| tt_3v45_125 | 15.63643       | 18.38172             | 8.214926      | 27.90009            | 15.4542               | 0.139841           | 1.2458      | 3.14394           | 1.16322         | 85.75132                | 3.33144      | 1.11977             | 12.56202               | 9.289428          | -0.8609478            | -0.297316     | 15.97005             | all 13 benches  |
| tt_3v60_m40 | 16.81731       | 21.40385             | 8.30842       | 38.85192            | 16.3347               | 0.0422815          | 1.3149      | 2.8768            | 1.11872         | 79.0399                 | 3.73074      | 1.40877             | 12.94107               | 6.908869          | -2.529662 MISS        | 0.264368      | 17.07732             | all 13 benches  |
| tt_3v60_27  | 16.38719       | 20.4709              | 8.279706      | 34.5038             | 16.0845               | 0.045573           | 1.3463      | 3.18261           | 1.15968         | 81.88983                | 2.59663      | 1.28983             | 12.82523               | 7.940719          | -1.505734 MISS        | 0.0212596     | 16.68753             | all 13 benches  |
| tt_3v60_125 | 15.63859       | 18.10102             | 8.220899      | 27.15894            | 15.3956               | 0.0195204          | 1.38784     | 2.6073            | 1.31047         | 84.80472                | 1.11579      | 1.26698             | 12.56405               | 9.311593          | -1.01252 MISS         | -0.329485     | 15.97532             | all 13 benches  |
| ss_3v30_m40 | 16.85438       | 18.07658             | 8.349921      | 31.93674            | 16.3324               | 0.058313           | 1.33294     | 3.06462           | 1.14618         | 83.39812                | 5.20157      | 1.40206             | 12.05458               | 7.000631          | -2.877919 MISS        | 0.157772      | 17.12435             | all 13 benches  |
| ss_3v30_27  | 16.4061        | 17.35131             | 8.303382      | 28.71591            | 16.0707               | 0.0832386          | 1.23705     | 3.37121           | 1.06084         | 85.89939                | 5.64387      | 1.28696             | 11.8954                | 8.014783          | -1.831884 MISS        | -0.0308452    | 16.70689             | all 13 benches  |
| ss_3v30_125 | 15.6246        | 15.89249             | 8.208471      | 23.93739            | 15.4241               | 0.193181           | 1.08666     | 3.26642           | 0.984382        | 88.83888                | 6.64469      | 1.10884             | 11.55285               | 9.368939          | -0.9782937            | -0.319147     | 15.96127             | all 13 benches  |
| ss_3v45_m40 | 16.86712       | 18.32401             | 8.356356      | 32.40382            | 16.3578               | 0.0550836          | 1.23729     | 2.89497           | 1.04713         | 81.27341                | 3.90944      | 1.40222             | 12.05622               | 7.024664          | -2.69336 MISS         | 0.155898      | 17.13894             | all 13 benches  |
| ss_3v45_27  | 16.4154        | 17.61839             | 8.309707      | 29.17122            | 16.0881               | 0.0838047          | 1.18754     | 3.24578           | 0.993335        | 83.77102                | 3.47934      | 1.28712             | 11.89753               | 8.04048           | -1.558494 MISS        | -0.0448403    | 16.71644             | all 13 benches  |
| ss_3v45_125 | 15.62645       | 16.06195             | 8.215203      | 24.10517            | 15.4287               | 0.17652            | 1.23227     | 2.99138           | 1.13168         | 86.35445                | 2.96326      | 1.109               | 11.55604               | 9.399166          | -0.9431501            | -0.341568     | 15.96589             | all 13 benches  |
| ss_3v60_m40 | 16.87832       | 18.47161             | 8.361762      | 32.62843            | 16.3808               | 0.0523635          | 1.30676     | 2.6792            | 1.10113         | 80.08604                | 3.16446      | 1.40237             | 12.05765               | 7.043514          | -2.650029 MISS        | 0.153557      | 17.15154             | all 13 benches  |
| ss_3v60_27  | 16.4222        | 17.75909             | 8.314262      | 29.35401            | 16.1017               | 0.067602           | 1.33614     | 3.01848           | 1.14131         | 82.7294                 | 2.1531       | 1.28725             | 11.8994                | 8.060663          | -1.625738 MISS        | -0.0599723    | 16.72351             | all 13 benches  |
| ss_3v60_125 | 15.62406       | 15.87943             | 8.218889      | 23.56537            | 15.387                | 0.00512409         | 1.37534     | 2.49302           | 1.27908         | 85.42023                | 0.719179     | 1.23374             | 11.55895               | 9.425185          | -1.102166 MISS        | -0.365839     | 15.96753             | all 13 benches  |
| ff_3v30_m40 | 16.69464       | 24.57657             | 8.218525      | 45.873              | 16.1987               | 0.0370513          | 1.26278     | 3.39576           | 1.09129         | 81.00138                | 6.11767      | 1.41262             | 13.56853               | 6.779167          | -2.512546 MISS        | 0.391859      | 16.93609             | all 13 benches  |
| ff_3v30_27  | 16.28189       | 23.34122             | 8.199159      | 40.20716            | 15.9785               | 0.0538588          | 1.15724     | 3.61687           | 0.99479         | 83.85868                | 6.12798      | 1.2914              | 13.49243               | 7.831615          | -1.37176 MISS         | 0.148106      | 16.55964             | all 13 benches  |
| ff_3v30_125 | 15.57474       | 21.07273             | 8.159841      | 32.54364            | 15.4043               | 0.234207           | 1.10713     | 3.44197           | 1.04251         | 87.12904                | 6.72678      | 1.1031              | 13.32188               | 9.214535          | -0.6994434            | -0.211891     | 15.89884             | all 13 benches  |
| ff_3v45_m40 | 16.71341       | 24.85729             | 8.226807      | 46.49802            | 16.2302               | 0.0334769          | 1.16899     | 3.17481           | 0.988255        | 79.0655                 | 4.93271      | 1.41277             | 13.56883               | 6.799886          | -2.463188 MISS        | 0.396252      | 16.95561             | all 13 benches  |
| ff_3v45_27  | 16.29756       | 23.62836             | 8.207604      | 40.725              | 16.0016               | 0.0478802          | 1.20254     | 3.42397           | 1.02645         | 81.96357                | 4.16462      | 1.29154             | 13.49294               | 7.852641          | -1.339613 MISS        | 0.137483      | 16.57721             | all 13 benches  |
| ff_3v45_125 | 15.58376       | 21.14095             | 8.169213      | 32.48411            | 15.4135               | 0.0895854          | 1.25301     | 3.10288           | 1.18966         | 85.00494                | 3.37308      | 1.1483              | 13.32301               | 9.237978          | -0.7824483            | -0.234543     | 15.91034             | all 13 benches  |
| ff_3v60_m40 | 16.73083       | 25.02754             | 8.234158      | 46.83181            | 16.2596               | 0.0303783          | 1.31888     | 2.93606           | 1.13335         | 77.892                  | 4.21214      | 1.4129              | 13.56892               | 6.816063          | -2.416401 MISS        | 0.398349      | 16.97386             | all 13 benches  |
| ff_3v60_27  | 16.31116       | 23.77005             | 8.214565      | 40.92693            | 16.0218               | 0.0281756          | 1.35141     | 3.17409           | 1.17463         | 80.94159                | 2.89058      | 1.29166             | 13.49321               | 7.86911           | -1.392983 MISS        | 0.12373       | 16.5927              | all 13 benches  |
| ff_3v60_125 | 15.59075       | 20.81365             | 8.177159      | 31.65902            | 15.3586               | 0.0186599          | 1.39549     | 2.54565           | 1.33677         | 84.09197                | 1.20714      | 1.29536             | 13.32391               | 9.256957          | -0.9119425            | -0.275093     | 15.91966             | all 13 benches  |

Every binding row meets its limit at every grid point: the high-range gain spans 15.57 to 16.88 dB, the settled step gain 15.36 to 16.38 dB, the high-range bandwidth is at least 15.9 GHz (ss_3v60_125), the low-range overshoot at most 3.6 %, the phase margin at least 77.9 deg and the largest npn13G2 VCE 1.41 V (power-up, ff_3v60_m40). The stretch row `compression_high` misses at 20 of the 27 points, down to -2.88 dB at ss_3v30_m40 (the slow_cold corner), and stands in `signoff/pending`. `model_gain_high` meets at every grid point (at most 17.15 dB).

The power-up and mismatch benches start from zero with `uic` and need no operating point.
