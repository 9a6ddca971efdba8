Crossed corners
===============

The locked corners pair slow devices with the low supply and cold, and fast
devices with the high supply and hot. The block benches were also run once,
outside CI, at the crossings that the specification's ranges allow, to find
a block that only works when its errors line up. The corners are defined in
``benches/crossed.toml`` and the run is ``make crossed``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - VDDA
     - Resistors and capacitors
   * - ss_hv
     - ss
     - 1.9 V
     - high
   * - ff_lv
     - ff
     - 1.7 V
     - low
   * - ss_rc_low
     - ss
     - 1.7 V
     - low
   * - ff_rc_high
     - ff
     - 1.9 V
     - high

Each corner was run at -40 and 85 C, with the shortest bench of each block
and no mismatch samples: ``comp`` (comparator), ``flash`` (flash and ladder
thresholds), ``clkgen``, ``bias``, ``switch_ron`` (transmission gates), and
``mdac1_loop`` and ``mdac1_settle`` (OTA, CMFB and stage one). The start-up
and multi-stage loop benches were not run at these corners, and neither were
the comparator's mismatch samples or the converter.

Every row of these benches was met at all eight points (``make crossed`` at
commit 8e5b42c, whose comparator is the current one). The worst values
were:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - At
   * - settle_s1
     - <= 45 ns
     - 26.6 ns
     - ff_rc_high, 85 C
   * - pm_s1 / cm_pm_s1
     - >= 60 / >= 45 deg
     - 83.9 / 73.4 deg
     - ss_rc_low, -40 C
   * - clk_nonoverlap / clk_early_lead
     - >= 1 / >= 0.3 ns
     - 1.40 / 0.38 ns
     - ff_rc_high, -40 C
   * - clk_flash_lead
     - >= 1 ns
     - 1.27 ns
     - ff_rc_high, -40 C
   * - clk_high / clk_edge / clk_skew
     - >= 47 / <= 0.5 / <= 0.1 ns
     - 47.55 / 0.34 / 0.059 ns
     - ss_rc_low and ss_hv
   * - bias_error / bias_vcmi_ripple
     - <= 5 % / <= 1.2 mV
     - 1.00 % / 0.74 mV
     - ss_rc_low
   * - comp_delay / comp_ready
     - <= 1 ns
     - 0.63 / 0.39 ns
     - ss_rc_low
   * - comp_power / comp_cm_shift
     - <= 5.3 uW / <= 5 mV
     - 3.38 uW / 1.5 mV
     - ff_rc_high, 85 C / ss_rc_low, -40 C
   * - comp_overdrive / comp_preamp_over
     - 0 / <= 20 mV
     - 0 / 0.003 mV
     - every point / ff_rc_high, -40 C
   * - flash_thresholds / flash_bubbles
     - <= 15 mV / 0
     - within 5 mV / 0
     - every point
   * - switch_ron
     - <= 2500 ohm
     - 1980 ohm
     - ss_rc_low, -40 C

Rerun on the extraction and the real clock edges
------------------------------------------------

The same benches were run again at the same eight points at commit 997f819,
where ``mdac1_loop`` and ``mdac1_settle`` simulate stage one's extraction and
the comparator and flash benches take the clock generator's 60 ps edges
(``make crossed``). Every row was met again. The figures that moved were:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - At
   * - settle_s1
     - <= 45 ns
     - 37.4 ns
     - ff_rc_high, 85 C
   * - pm_s1 / cm_pm_s1
     - >= 60 / >= 45 deg
     - 85.2 / 74.1 deg
     - ss_rc_low, -40 C
   * - comp_delay / comp_ready
     - <= 1 ns
     - 0.59 / 0.37 ns
     - ss_rc_low
   * - comp_power / comp_cm_shift
     - <= 5.3 uW / <= 5 mV
     - 3.43 uW / 1.0 mV
     - ff_rc_high, 85 C / ff_lv, -40 C
   * - comp_preamp_over
     - <= 20 mV
     - 15.7 mV
     - ff_rc_high, 85 C

Rerun with the comparator without its reset pump
------------------------------------------------

The comparator gained neutralisers, bleeders, an equaliser and a larger
cross-coupled pair, and a row for its device voltages, so its benches were
run again at the eight points: ``comp`` at commit 3dbb592 (all eight) and
``comp_stage``, on stage six, at commit bb6e5ca (six points) and a097a34
(ff_rc_high). The flash bench on stage six was run at all eight points at
commit a097a34. Every row was met except ``comp_device_v``:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - At
   * - comp_device_v
     - <= 1.95 V
     - 1.971 V (missed, XM11 drain to source), 1.963 V and 1.952 V
     - ss_hv, -40 C; ff_rc_high, -40 C; ss_hv, 85 C
   * - comp_delay / comp_ready
     - <= 1 ns
     - 0.83 / 0.60 ns
     - ss_rc_low, -40 C
   * - comp_power
     - <= 5.3 uW
     - 5.17 uW
     - ff_rc_high, 85 C
   * - comp_cm_shift (on stage six)
     - <= 5 mV
     - 1.0 mV
     - ss_rc_low and ff_rc_high, -40 C
   * - comp_overdrive / comp_preamp_over (on stage six)
     - 0 / <= 20 mV
     - 0 / -92 mV
     - every point / ss_rc_low, -40 C
   * - flash_thresholds / flash_bubbles (on stage six)
     - <= 15 mV / 0
     - 6.59 mV / 0
     - ss_rc_low, -40 C / every point

The device-voltage misses are listed as ``comp_device_v_crossed`` in
``signoff/pending``. At the locked corners the row holds at -40, 27 and
85 C as well, with 1.948 V at ff_hot and -40 C the closest.
