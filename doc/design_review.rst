How the design review's findings are handled
============================================

This page holds one row for each finding of *Design review of the plan* (DR-1 to DR-45) and for
each case of the second review that held (SR-1 to SR-3, explained below the table). Severity says
what a finding costs if it is left alone: *blocks* when a row of the specification fails or a
check can pass a filter that fails one, *degrades* when a figure loses margin without failing a
row, and *process* when it concerns a layout rule, the flow or CI time. A finding is *handled*
when a test or run in this repository shows the fix, *partly* handled when one shows part of it,
*open* when the cell or a bench still has the fault, and *not built* when the part it concerns
does not exist yet. "Shown by" names that test or run, or the row of ``signoff/pending`` that
keeps the finding open.

.. list-table::
   :header-rows: 1
   :widths: 6 22 9 38 25

   * - id
     - finding
     - severity
     - state
     - shown by
   * - DR-1
     - "Every pole ≥ 10·fc" is not enough, so the cell must be sized to an excess-phase budget
     - blocks
     - **Open.** The ports bench prints each port pole and its phase at 5 MHz (``ph_vx_deg``
       from the worse Y transfer), but the second cut, like the first, is about three times over
       the budget (0.081 at tt, 0.097 at ss_hot, against 0.03).
       Predistortion of Cd waits for the prediction model.
     - ``benches/ports.sp`` in the dvcccta signoff run, ``tests/ports.test`` (poles and phases
       in both orders). Open: ``odeladder:dvcccta:excess_phase``, ``odeladder:predict``
   * - DR-2
     - gm·Rx drifts over the tuning range
     - blocks
     - **Open.** gm·Rx = 1 is a unit count (equal pairs at one current density, the O pair
       twice the units on twice the tail) and holds within 3.2 % at nominal bias at every corner
       (second cut), but k does not track the bias, so the finding is not handled while k drifts.
     - rows ``gm_rx`` and ``gm_rx_corners`` of the dvcccta signoff run (nominal bias only).
       Open: ``odeladder:dvcccta:k_over_bias``, ``dvcccta:spec:stage_drift``,
       ``odeladder:size``
   * - DR-3
     - Stage gain k = αβ/(γ·gm·Rx) left uncorrected
     - blocks
     - **Open.** The ports bench prints a signed k, which reads below 1 at every corner. The
       trim to k = 1 within 0.5 % at tt is build step 5.
     - ``benches/ports.sp``, ``tests/ports.test`` (a reversed Z reads a negative k). Open:
       ``odeladder:dvcccta:k_trim``, ``dvcccta:spec:stage_gain``
   * - DR-4
     - AC benches cannot see an unstable filter
     - blocks
     - **Partly.** Every wave_lp4 bench runs a 20 mV step on vin first and judges whether the
       response decays on vout and on one net of each delay-free ring, and a network that does
       not decay prints no cut-off and no attenuation. A network planted unstable (k = 1.41)
       reads ``decays = 0`` and ``fc_mhz = 0`` although the bench's AC alone reads 4.59 MHz on
       it. The network's natural frequencies come with the prediction model.
     - ``tests/wave_benches.test``: wb-1.1 to wb-1.11, wb-2.2, wb-2.4, wb-3.1 and wb-3.2; the
       ac bench in the wave_lp4 signoff run (``decays = 0`` at every corner, doc/wave_lp4.md).
       Open: ``odeladder:predict``, ``odeladder:fault:ib2_halved``
   * - DR-5
     - The guard-ring rule passes a deleted ring in an array
     - process
     - **Not built.** The rule script, which clips the ring layers to each tile's footprint, and
       the tile view do not exist yet.
     - Open: ``odeladder:wave_lp4:guard_ring_rule``, ``odeladder:fault:guard_ring_deleted``,
       ``odeladder:dvcccta:dvcccta_tile``
   * - DR-6
     - The translinear loop cannot be biased (body effect)
     - blocks
     - **Partly.** The cell has no translinear loop. Two equal NMOS pairs in feedback force
       X − vcm = Y1 − Y2, so nothing stacks a gate-source drop from vcm to vdd. The gm/ID tables
       carry a VSB axis (0, 0.8 and 1.65 V) at every corner, and the devices page gives the
       threshold at both ends of it (0.815 V to 1.280 V for the nfet, 0.990 V to 1.422 V for the
       pfet, tt, L = 1 µm). The headroom report over the 13 tune points waits for the sizing
       engine.
     - ``tests/headroom.test``, ``bin/odeladder headroom`` (least judged margin 104 mV at ss,
       −40 °C, four times nominal bias); ``tests/gmid.test`` (the VSB = 0.8 V point against a
       direct operating point), doc/devices.md. Open: ``odeladder:size``
   * - DR-7
     - The network multiplies stage distortion
     - blocks
     - **Open.** The first cut misses the per-stage HD3 target of 0.05 % at 100 mV by far, and
       no linearised transconductor fits its headroom yet. The linearity study is build step 3c.
     - Open: ``odeladder:dvcccta:linearity``, ``wave_lp4:spec:thd``,
       ``odeladder:dvcccta:ports_step5``
   * - DR-8
     - Noise budget missing
     - blocks
     - **Partly.** The cell follows the guidance (γ·gm about 1 mS at tt, input devices of
       120 µm² each), but its noise is not measured. The gm/ID tables hold each device's
       input-referred noise per unit width at 10 kHz, 1 MHz and 100 MHz, from which the devices
       page gives the 1/f corner per corner, so the sizing engine can allocate the noise per cell.
     - ``gm_gamma_us`` of the ports bench in the dvcccta signoff run; ``tests/gmid.test`` (noise
       columns against ngspice's input-referred noise), ``tests/devices.test`` (1/f corner
       against a dense noise sweep), doc/devices.md. Open: ``odeladder:dvcccta:noise``,
       ``odeladder:wave_lp4:bench_noise``
   * - DR-9
     - Headroom guidance used wrong thresholds
     - blocks
     - **Partly.** The headroom check takes every device's margin from ngspice operating points
       at ss_cold, ss_hot, ff_cold and tt over the cell's bias range, so no threshold table
       enters it. The threshold table is now made from the kit's models at every corner (pfet
       0.990 V at tt and 1.175 V at ss −40 °C, L = 1 µm, VSB = 0), not typed in. The report over
       the whole iref list belongs to the sizing engine.
     - ``tests/headroom.test``, ``bin/odeladder headroom`` (least judged margin 104 mV, all
       four corners, doc/dvcccta.md); doc/devices.md from ``make gmid``. Open:
       ``odeladder:size``
   * - DR-10
     - CI time and issue size
     - process
     - **Partly.** CI is timed per stage on 2 cores for build step 1, and the build order is cut
       into steps of about three hours. The whole flow is not timed yet.
     - *CI budget*, section Build step 1 (a run pinned to 2 cores). Open:
       ``odeladder:wave_lp4:ci_budget_full``
   * - DR-11
     - Summer wiring unstated
     - degrades
     - **Handled.** The summer's first cell inverts X and the second subtracts the inverse, in the
       cascade, the emitted schematic and its netlist. Ideal stages in that cascade follow the
       Butterworth response within 0.001 dB, and a swapped summer is far from it.
     - ``tests/wave.test``: wave-1.4, wave-2.1, wave-2.2, wave-2.5 and wave-5.1
   * - DR-12
     - Stage peaking makes the delay-free rings oscillate
     - blocks
     - **Handled at schematic level.** The second cut's O stage sinks Io straight from o, with
       no mirror in Z's feedback: a loaded stage peaks 0 dB and the ring margin is 8.38 to
       9.76 dB at 18 points on the extracted cell (the first cut peaked 1.95 to 3.75 dB with
       margins of −6.52 to −2.05 dB), and the network of sixteen cells decays at every corner,
       in all 30 samples and at 77 of the 78 tune points. The remaining point (3.1 µA at ss_hot,
       0.85 MHz) reads decays = 0, but a 12 µs run of it decays (finding DR-39).
     - rows stage_peaking and loop_margin of the dvcccta signoff run (doc/dvcccta.md, section
       Figures after extraction); the ac and tune benches in the wave_lp4 signoff run
       (doc/wave_lp4.md, sections Figures and Tune map of the second cut). Open:
       ``wave_lp4:spec:tune_stable``
   * - DR-13
     - Mirror offset turns the cubic term into HD2
     - blocks
     - **Partly.** The second cut's subtractor sits +1.42 mV off vcm at tt (−0.52 to +3.11 mV
       over 18 points; first cut −12.0 mV), inside the ±2 mV target at tt, because the O stage's
       standing current is returned by a replica. The X stage's mirrors still copy at unequal
       drain voltages; drain-matched or cascoded mirrors are still to come.
     - The stage bench's vos_mv in the dvcccta signoff run (doc/dvcccta.md). Open:
       ``odeladder:dvcccta:linearity``
   * - DR-14
     - k drifts with bias though gm·Rx tracks
     - blocks
     - **Open.** The second cut's k falls by 6 to 8 % from 0.25 to 4 times nominal at every
       corner (drift 3.63 to 5.62 %). The operating points show that the conductance at Z moves
       by less than 1 % of g over the range; the X stage's copy error (copies at other drain
       voltages than their diodes) is most of it. Mirrors that copy at equal drain voltages,
       with cascodes, are the fix still to land (attempts 1 to 3 of the study).
     - Open: ``odeladder:dvcccta:k_over_bias``, ``dvcccta:spec:stage_gain``,
       ``dvcccta:spec:stage_drift``
   * - DR-15
     - psrr, noise, thd and op pass an oscillating filter
     - blocks
     - **Handled.** The step and its decay judgement are one procedure that every wave_lp4 bench
       emits first, and the op, thd, noise and psrr benches void their figures through a measure
       that cannot succeed when the network does not decay. On the first cut none of their
       figures exists at any corner, so the thd, noise and psrr rows fail. The thd bench also
       voids its figures when more than 0.1 % of the output lies between the harmonic bins.
     - ``tests/signal_benches.test``: planted-thd, planted-noise and planted-psrr (the
       behavioural network at k = 1.41), thd-1.4 to thd-1.6, guard-1.1 and guard-1.2;
       ``tests/wave_benches.test`` wb-3.3; the wave_lp4 signoff run (doc/wave_lp4.md)
   * - DR-16
     - The stage bench is loaded more heavily than any ring node
     - blocks
     - **Handled.** The stage bench loads every ring node with exactly two Y gates and 50 fF of
       wiring (the least until the block's extraction gives it), and the ports bench carries the
       same load. The second cut meets stage_peaking and loop_margin under that load.
     - ``benches/stage.sp`` and ``benches/ports.sp``; ``tests/stage.test`` st-1.1 (the planted
       cell's 200 fF of ring node, two gates included) and ``tests/testbench.test`` tb-ports-7;
       the dvcccta signoff run
   * - DR-17
     - Stability over the bias range held only by a cell-level proxy
     - blocks
     - **Built, not met.** The tune bench runs the decay judgement at each of the 13 points of
       the control range and counts those that do not decay. The first cut read 13 at every
       corner, the second cut reads 1 at ss_hot and 0 at the other corners.
     - ``tests/tune.test`` tu-3.4, tu-6.3; doc/wave_lp4.md, sections Tune map of the second
       cut and Tune map of the first cut.
       Open: ``wave_lp4:spec:tune_stable``
   * - DR-18
     - stage_gain allows twice the drift that tuning tolerates, and a ring without gain passes
     - blocks
     - **Handled in the bench.** The stage bench prints the drift over 0.25, 1 and 4 times
       nominal bias in one run for the locked row stage_drift (and fails when the bias did not
       follow), takes k as the lower of the Y1 and Y2 gains, and prints no margin unless the
       ring reads −k1 times B's gain at its own level, within 1 %, with B's gain above half of
       the stage's. The second cut misses stage_gain and stage_drift.
     - ``tests/stage.test``: st-4.1 to st-4.5 (k), st-5.1 to st-5.5 (drift), st-6.1 to st-6.5
       and st-7.1 to st-7.9 (the ring check). Open: ``dvcccta:spec:stage_drift``,
       ``dvcccta:spec:stage_gain``
   * - DR-19
     - CI budget over 60 minutes
     - process
     - **Partly.** The plan's table now sums to 56 minutes, and build step 1 is measured on
       2 cores. The later steps are not measured.
     - *CI budget*, section Build step 1. Open: ``odeladder:wave_lp4:ci_budget_full``
   * - DR-20
     - Capacitance-only extraction cannot see the vcm line
     - blocks
     - **Open.** The dvcccta sign-off still extracts capacitance only (signoff's default). One RC
       trial at tt read k 0.969 against 0.977, but took 11 minutes a corner. The filter's
       configuration with RC extraction is not written.
     - doc/dvcccta.md, section Wiring resistance. Open: ``odeladder:dvcccta:rc_extraction``,
       ``odeladder:wave_lp4:config``, ``odeladder:wave_lp4:vcm_source``
   * - DR-21
     - The pairs' overdrive sets the odd-order floor
     - blocks
     - **Open.** The first cut's pairs run near 0.1 V of overdrive, well short of the 0.25 V
       that 1 % THD needs. The overdrive and the vcm that restores the tail margin are for the
       linearity study (build step 3c).
     - Open: ``odeladder:dvcccta:linearity``, ``odeladder:wave_lp4:bench_thd``
   * - DR-22
     - The O pair must match the input pair
     - blocks
     - **Partly.** The Y, X and O pairs are the same unit device at the same current density;
       the second cut's O pair has twice the units on twice the tail and uses one side, whose
       transfer is that of a Y device at the same density. The network's THD is 13.56 % at tt
       (thd bench, doc/wave_lp4.md), so what the match buys is not shown yet.
     - ``netlist/dvcccta.spice`` against the device table (``tests/xschem.test``), LVS with
       sizes in the dvcccta signoff run. Open: ``wave_lp4:spec:thd``
   * - DR-23
     - The cell's own HD2 blocks the thd row
     - blocks
     - **Open.** The second cut's O stage takes one side of its pair straight into o, but one
       half of the X stage's current still reaches x and z through one mirror and the other half
       through two, and Z has no cascodes. The network reads HD2 4.88 % and HD3 12.08 % at tt.
       Symmetric paths and high output resistance belong to build steps 3b and 3c.
     - Open: ``odeladder:dvcccta:linearity``
   * - DR-24
     - Triode degeneration flattens tuning and adds HD2
     - degrades
     - **Not built.** The cell has no triode degeneration. Should the linearity study use it,
       its gate drive must follow the tail current and its HD2 must be measured.
     - Open: ``odeladder:dvcccta:linearity``
   * - DR-25
     - The gm/ID lookup answers on a model artefact
     - blocks
     - **Handled.** A lookup by gm/ID answers only on the falling branch. It starts at the last
       maximum before strong inversion, found by walking back from the least gm/ID in strong
       inversion while gm/ID rises, and a gm/ID above that peak is refused. Points above q/kT at the table's
       temperature end the walk and are counted in the table's header (356 of 31 776 points at
       tt, ``make gmid``). On the tt fixture, gm/ID = 18 on nfet L = 2 µm now lands between
       0.7 and 0.8 V instead of near 0.2 V, and 20 is refused.
     - ``tests/gmid.test``: gmid-3.3 and 3.4 (the fixture's artefact curve), 5.3 (an early and
       a late maximum in both orders of height), 5.6 (a point just below and just above q/kT,
       and the same value at −40 °C), 5.7 and 5.8 (no branch, every point above q/kT), 9.8 (the
       answer at 10 mV steps against a direct run, within 5 %), 10.2 (the header's count)
   * - DR-26
     - Noise read at the wrong width
     - blocks
     - **Handled.** The noise columns hold the gate-referred noise of a 1 µm wide device in
       V²·µm/Hz (``svg_10k_v2um_hz``, ``svg_1m_v2um_hz``, ``svg_100m_v2um_hz``), and
       ``odeladder::gmid::gate_noise_v2_hz`` divides by a given width. Lookups interpolate
       them geometrically, as ID/W.
     - ``tests/gmid.test``: gmid-2.2 (geometric mean), 9.7 (the columns against a direct
       10 µm run), 9.9 (a direct 20 µm run within 2 %, and twice the reading for 10 µm),
       9.10 (bad width or column); doc/devices.md
   * - DR-27
     - The corners run one at a time
     - process
     - **Handled.** ``bin/odeladder gmid`` counts the cores with ``nproc`` run without
       ``OMP_NUM_THREADS``, so the affinity mask alone decides, and prints ``gmid_jobs``.
     - ``tests/gmid.test`` gmid-10.4 (1 and 2 jobs under ``OMP_NUM_THREADS=1`` pinned to 1 and
       2 cores); *CI budget*, section Build step 2a (``make gmid`` on 8 and on 2 cores)
   * - DR-28
     - A ladder that is not a ladder is sized
     - blocks
     - **Handled.** Two series or two shunt arms in a row are refused at the second one. A
       low-pass ladder named ``butterworth`` with 1 to 100 elements must hold every value within
       0.1 % of g_k, and the message gives the expected value. A file without an approximation,
       or with one the tool does not generate, is read as given.
     - ``tests/prototype.test``: 2.1 and 2.2 (the doubled series L, the L, L, C, C order and a
       doubled shunt arm through the reader and ``bin/odeladder caps``), 4.1 to 4.11
   * - DR-29
     - Corner values that no corner has
     - process
     - **Handled.** vdd must be a bare finite number above 0 and at most 5.5 V, temp a bare
       finite number from −55 to 150 °C, name a quoted plain word, res and cap one of the kit's
       values (low, typical, high), and no key may be given twice, the kit line included. Every
       refusal names the file and line and clips a long value.
     - ``tests/corners.test``: 2.11, 4.1 to 4.14, 5.1, 6.1 (the kit's values against its rescap
       files)
   * - DR-30
     - The settle guard voids a stable filter below 3.55 MHz
     - blocks
     - **Handled.** The judgement asks for a decay between two fixed windows of 1.4 µs (0.6 to
       2.0 and 2.0 to 3.4 µs), not for a level at a fixed time. A stable 0 dB Butterworth decays
       from 0.8 to 15 MHz, as a passive ladder read as twice its load voltage and as the
       behavioural cascade scaled in gm. Below 0.8 MHz a stable filter reads decays = 0.
     - ``tests/wave_benches.test``: wb-1.2 (the ladder at 1.5 MHz, which the old guard voided),
       wb-1.3 (0.5 MHz, below the range), wb-1.5, wb-2.4
   * - DR-31
     - The settle guard passes a slowly growing mode
     - blocks
     - **Handled.** A mode at +0.16 ± j3 MHz added to vout of a stable 5 MHz filter, which the
       old guard passed at 0.44 mV, grows 4.1 times from one window to the next and reads
       decays = 0, as it does on the ring net l2_b2 of a 7.5 MHz filter.
     - ``tests/wave_benches.test``: wb-4.3, wb-4.4; doc/wave_lp4.md, section Calibration of
       the judgement
   * - DR-32
     - Plain pairs at the THD overdrive cannot tune
     - blocks
     - **Open.** The V-I stage that meets its HD3 at about 0.1 V of overdrive is the linearity
       and tuning study (build step 3c).
     - Open: ``odeladder:dvcccta:linearity``, ``wave_lp4:spec:thd``
   * - DR-33
     - The CI budget is spent before the block is drawn
     - process
     - **Partly.** Every step's whole ``.ci/run`` is timed on 2 cores with the coming runs added
       to the sum. With the tune bench it takes 48.0 minutes, so the runs of a decaying network
       already go past 50, and the extracted stage bench of the second cut, which alone took
       38.7 minutes, must come down before build step 3b lands.
     - *CI budget*, section Build step 8. Open: ``odeladder:wave_lp4:ci_budget_full``
   * - DR-34
     - The build order no longer fits what is known
     - process
     - **Open.** The decay judgement and the repairs of build step 3a come first (this step);
       the tune bench, then the acceptance of the second cut, then the linearity and tuning
       study follow in that order.
     - Open: ``odeladder:dvcccta:linearity``
   * - DR-35
     - The bias tree's supply path at 1 MHz is unseen
     - degrades
     - **Handled.** ``bin/odeladder biastree`` runs at every corner of the limits file and prints
       ΔI/I per volt of vdd at DC and at 1 MHz for the worst output. The 1 MHz figure is printed,
       not judged, because the psrr bench judges its effect on the filter. At ff_cold the copy
       reads +9.07 % against 10 % and the supply figure 20.9 V against 20.
     - ``tests/bias_tree.test``: bt-5.1 (a two-device mirror worked out by hand, within 0.1 %),
       bt-2.15 to bt-2.21, bt-3.7, bt-6.1 to bt-6.4; doc/wave_lp4.md, section Bias tree
   * - DR-36
     - Another ladder is emitted with wave_lp4's capacitors
     - blocks
     - **Handled.** The counts file names the prototype's values and cut-off and the cell
       netlist it was sized at (a sha256 of its statements), and ``emit wave_lp4`` refuses counts
       made for another prototype or another cell, with the capsize command that makes the right
       ones. A ladder without one of the probed ring nets is refused first, saying which ladders
       the benches support, and so is a bias tree emitted for another cell count. A missing
       count and an empty subcommand also say what to do.
     - ``tests/mim.test`` mim-5.2, mim-6.2, mim-7.1 to mim-7.9; ``tests/wave.test`` wave-6.1 to
       wave-6.8; ``tests/xschem.test`` cli-no-subcommand
   * - DR-37
     - A corner with res and no cap is read
     - process
     - **Handled.** A corner with res and no cap, or cap and no res, is refused, naming the file
       and line.
     - ``tests/corners.test`` corners-7.1 to corners-7.3 (each alone refused, both in either
       order and neither read)
   * - DR-38
     - The decay judgement's windows break the CI budget
     - process
     - **Handled for one judgement.** One ac run of the first cut at tt on one core takes 22.1 s
       with the 3.4 µs judgement at steps of at most 1 ns, against 20.0 s for the old 500 ns guard.
       1 ns is the largest step that reads the first cut's 148 MHz oscillation as a 0.5 ns step
       does, and it does not damp the stand-in ring's marginal mode. The whole run's sum is in
       *CI budget*.
     - ``tests/wave_benches.test`` wb-4.1 and wb-4.2; doc/wave_lp4.md, section Calibration of
       the judgement; *CI budget*, section Build step 3d
   * - DR-39
     - The judgement's floor lies above the tune list's lowest cut-off
     - blocks
     - **Partly.** The judgement is calibrated from 0.8 to 25 MHz. The control range is placed
       so that no tune point lies below 0.8 MHz (0.843 MHz at ss_hot on the behavioural cascade,
       0.807 MHz on the first cut's linearised network), and the tune bench fails a run with a
       point below 0.8 or above 25 MHz, whether that point decays or not. Near the floor it
       misses a stable point that peaks: the second cut's lowest point at ss_hot (0.849 MHz,
       0.98 dB of peak) reads decays = 0, while a 12 µs run of it falls 13 times every 2 µs.
       A peaked stand-in near 0.8 MHz is not in the calibration yet.
     - ``tests/tune.test`` tu-3.6, tu-3.7, tu-6.8; ``tests/wave_benches.test`` wb-1.3, wb-1.5,
       wb-2.4, wb-3.4; doc/wave_lp4.md, section Tune map of the second cut. Open:
       ``wave_lp4:spec:tune_stable``
   * - DR-40
     - The control range is in the wrong place, and its rule was circular
     - blocks
     - **Handled.** The range is placed by the crossings of the cell under study. For the first
       cut, whose network does not decay, they come from the behavioural cascade driven by its
       γ·gm at each tune point and corner: 4.141 µA for 2.5 MHz at ff_cold and 52.88 µA for
       7.5 MHz at ss_hot, so the rule gives 3.106 to 66.11 µA and the 13 points with nominal
       among them run from 3.1 to 72.58 µA. The headroom check now judges all 13 points at every
       corner; the first cut failed at the top point (72.2 mV at ss_hot), the second cut keeps
       106.1 mV. The second cut's network decays, but its gain drifts with k, and by the rule its
       tune map asks a range up to about 131 µA, so the range is not placed again for it.
     - doc/wave_lp4.md, sections Control range (``doc/tune_map.tcl``) and Tune map of the second
       cut; ``tests/headroom.test``. Open: ``odeladder:wave_lp4:control_range``,
       ``wave_lp4:spec:tune_low``, ``wave_lp4:spec:tune_high``
   * - DR-41
     - Windows that follow a point's own cut-off pass the growing mode
     - blocks
     - **Handled.** Every tune point runs the ac bench's judgement with its fixed windows. The
       DR-31 mode planted at a 7.5 MHz tune point reads as unstable and is counted once, and on
       l2_b2 of a 20 MHz filter it reads decays = 0.
     - ``tests/tune.test`` tu-6.3, tu-6.4; ``tests/wave_benches.test`` wb-4.5
   * - DR-42
     - A candidate cell run with the landed cell's capacitors
     - blocks
     - **Partly.** The capacitor counts name the cell netlist they were sized at, and the
       emitter refuses counts made for another cell. Running each candidate with its own counts
       is the linearity and tuning study (build step 3c).
     - ``tests/mim.test`` mim-6.2, mim-7.6; ``tests/wave.test`` wave-6.4. Open:
       ``odeladder:dvcccta:linearity``
   * - DR-43
     - Which V-I stage is linear at 0.1 V of overdrive
     - blocks
     - **Open.** The candidates are the linearity and tuning study's attempts (build step 3c).
     - Open: ``odeladder:dvcccta:linearity``
   * - DR-44
     - The ring check voids a real margin, and takes the other figures with it
     - blocks
     - **Handled.** The stage bench compares the ring's DC gain with −k1 times B's gain at B's
       own level in the ring (k2_ring), which must be above half of the stage's k2, and a void
       prints a line and no margin, so only the loop_margin row fails. On the first cut at tt the margins read −2.54, −4.47 and
       −6.04 dB at 0.25, 1 and 4 times nominal, with every other figure printed.
     - ``tests/stage.test``: st-7.1 (a cell with a 12 mV offset and curved gain, every figure
       by hand), st-7.2 to st-7.5 (just inside and just past 1 % on both sides), st-7.6 (a cut
       gate voids the margin alone), st-7.7 (a flipped gate), st-7.8, st-7.9 (a cut gate that
       leaks 1/101 of za); doc/dvcccta.md, section
       Stage bench and its ring check
   * - DR-45
     - The doublet holds over corners; noise and HD2 are what it leaves
     - blocks
     - **Open.** The linearity and tuning study (build step 3c).
     - Open: ``odeladder:dvcccta:linearity``, ``wave_lp4:spec:noise``
   * - SR-1
     - vcm carries every cell's X signal current
     - blocks
     - **Partly.** Every filter bench drives vcm through Rvs = 1 Ω, the largest source
       resistance the datasheet will allow, and Rvl = 1 Ω for the on-chip line (20 squares of
       metal4, doc/wave_lp4.md). Whether the rows hold with them can be seen only once the
       network settles, and the line's value is an estimate until the layout is extracted.
     - ``benches/ac.sp`` and ``benches/op.sp``; ``tests/wave_benches.test`` wb-2.2 (the
       behavioural network through both resistors). Open: ``wave_lp4:spec:attenuation``,
       ``odeladder:wave_lp4:layout``
   * - SR-2
     - The translinear loop does not fit 3.0 V at ss_cold
     - blocks
     - **Partly.** The cell replaces the loop by two equal NMOS pairs in feedback, at the price
       of linearity. The headroom check judges the 13 tune points at every corner; the second
       cut's wider tail units keep 106.1 mV at the top point (the first cut 72.2 mV).
     - ``tests/headroom.test``, ``bin/odeladder headroom`` (least margin 106.1 mV at ss_cold,
       72.58 µA, doc/dvcccta.md, section Headroom). Open: ``odeladder:dvcccta:linearity``,
       ``odeladder:size``
   * - SR-3
     - The dvcccta cell had no vcm pin
     - blocks
     - **Handled.** dvcccta has a gate-only vcm pin, separate from x, in the device table, the
       schematic, the symbol, the layout and the ports bench.
     - ``tests/xschem.test`` (netlist and symbol pins in the order y1 y2 vcm x z o ib1 ib2 vdd
       vss), ``tests/ports.test`` (a cell without vcm fails), LVS with 10 ports and
       ``[[rebuilt]]`` in the dvcccta signoff run

Second review cases
-------------------

SR-1. vcm carries every cell's X signal current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With X tied to vcm, every cell returns its X current, Ix = (V1 − V2)/Rx, into the vcm line. In the
first ladder element those currents sum to about (2 A1 − X)/Rx, roughly 1.9 vin/Rx at four times
the cut-off. A few ohms in series with vcm then move the reference of every Z node by about 1 % of
vin, which puts a feed-through of about −40 dB on vout, while the attenuation row asks for 40 dB
and the ideal filter gives 48 dB. Ideal vcm sources and capacitance-only extraction hide it, so
the vcm line must be sized so that the rows still pass with the datasheet's source resistance in
series.

SR-2. The translinear loop does not fit 3.0 V at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A pfet gate-source drop plus an IB1 sink between vcm and vss leaves about 0.12 V at ss, −40 °C,
3.0 V once the threshold (1.18 V), the signal and the 0.1 V margin are taken off. The first cut
has no translinear loop. X − vcm = Y1 − Y2 is forced by two equal NMOS pairs in feedback (the X
pair's gate is X), so nothing stacks a gate-source drop from vcm to vdd, and between vcm and vss
there is one input device and its tail, with the bulks on the rails. The price is linearity,
because the input pairs work near 0.1 V of overdrive.

SR-3. The dvcccta cell had no vcm pin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With pins y1 y2 x z o ib1 ib2 vdd vss, the X stage and the transconductor have no reference but
X itself. Y to X then has no defined voltage when X is released, so beta and the pole_vx row
cannot be measured as defined, or else each cell makes its own mid-supply voltage. The cell now has
a gate-only vcm pin (pins ``y1 y2 vcm x z o ib1 ib2 vdd vss``). The X pair compares X with vcm,
and the O pair compares Z with vcm.
