Design review
=============

The architecture was reviewed before design work by reviewers who had no part in it, and again by a
second reading of the plan and the specification. Each finding below was worked as a concrete case by
hand analysis. The table gives the case, its severity, the fix taken into the design (or the reason for
none) and the bench or run that covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With the SiPM as source the pixels look like Rq/N = 490 Ohm above a few MHz, the input node carries
       about 12 pF and the regulation loop crosses over at 230 to 300 MHz with 38 to 48 deg of margin.
     - serious
     - The regulation amplifier is compensated for the sensor's high-frequency load. Zin is rechecked at
       30 MHz.
     - ``loop_phase_margin`` at every corner. The stability bench also prints ``pm_input_c100p_deg``
       for a plain 100 pF source.
   * - R2
     - Cq = 0.5 fF made the fast part of the pulse overshoot, so a full-scale event drove 155 to 270 uA
       into the pin.
     - serious
     - Sensor model with Cq = 0.1 fF, Rq = 1.79 MOhm, Rd = 10 kOhm and a 1.5 ns switch closure.
     - ``peak_input_current`` at every corner. The event bench also fires two full-scale events 50 ns
       apart and prints ``iin_pk_pair_ua``.
   * - R3
     - Trimming C_1 moves the zero while the sensor's pole stays, so a trim of ±35% in capacitance gave
       only 21 to 26% in peaking time.
     - serious
     - The trimmed capacitance spans 0.4 to 1.8 times its untrimmed value in 20% steps, code 3 untrimmed.
     - ``trim_span_up`` and ``trim_span_down`` at every corner.
   * - R4
     - Series NMOS switches between p and n at a 0.65 V common mode get too little gate drive at ss, and
       a floating bank gives the common-mode loops no capacitance.
     - serious
     - Every unit is switched from its node to vss, so each switch sees the full supply on its gate.
     - ``peaking_time`` at ss_cold and ss_hot. The trim bench prints the peaking time of every code.
   * - R5
     - Two NMOS gate voltages stack under the regulation amplifier's PMOS load. With a short common-gate
       device and the input at 0.40 V the load keeps 0.03 to 0.08 V at ss_cold.
     - serious
     - The input is held near 0.30 V by a long weak-inversion amplifier device, and the common-gate
       device is of medium length.
     - ``input_impedance`` at ss_cold. The zin bench prints ``vsd_amp_load_mv``.
   * - R6
     - The gain budget left out the followers' gain of about 0.78, and the transconductors' swing was
       too small.
     - serious
     - The gain is stated at the pins (360 mV typical), y swings from a -230 mV baseline, and the
       transconductors are degenerated for ±0.3 V.
     - ``function``, ``function_typical``, ``linearity`` and ``full_scale``. The event bench prints
       ``vy_swing_mv`` and ``follower_gain``.
   * - R7
     - The noise table referred injected currents by k instead of 1/(2k).
     - moderate
     - k = 0.75, regulation amplifier near 7 mS, light degeneration of the sink and the mirror input.
     - ``input_noise`` at ss_hot.
   * - R8
     - Two common-mode loops fought over the common mode of y.
     - moderate
     - One common-mode feedback amplifier per node pair drives every load on that pair.
     - ``cmfb_phase_margin`` at every corner.
   * - R9
     - A wrong sign of a mirror copy drives yp - yn the wrong way or puts the zero in the right half
       plane.
     - moderate
     - The fold feeds the p sides and the direct copies the n sides, so an event drives yp - yn
       positive.
     - Function rows. The event measurement fails on a pulse of the wrong sign.
   * - R10
     - The amplitude margin sits at the fast corner because the zero follows the capacitors.
     - moderate
     - Typical target 360 mV at the pins.
     - ``function`` at every corner.
   * - R11
     - The CPU estimate left out the planted faults.
     - minor
     - Faults are aimed at short benches.
     - ``.ci/run`` prints its wall time.
   * - R12
     - The common-gate device cannot keep its drain-source voltage "at 1.08 V".
     - minor
     - Restated as at least 0.12 V at a 1.08 V supply. The mirror input's gate is shifted down by an
       NMOS follower, so the drain sits above the PMOS gate.
     - The zin bench prints ``vds_cg_mv``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - With Cq = 0.1 fF the time constant tau_q = Rq·Cq = 0.18 ns is shorter than tau_i and tau_d, so
       the fast spike of the current pulse hardly appears. A sensor with Cq = 2 fF and Cd = 23.1 fF
       (same charge and tau_r) was expected to peak near 340 uA, above I_B = 250 uA, and to cut the
       common-gate device off.
     - moderate
     - The locked rows keep the stated sensor. The event_spike bench fires both sensors into two
       channels in one transient. The spike reaches 164 to 253 uA at the pin, not 340 uA, because it
       divides between the sensor's own 16.6 pF and the input. The common-gate device keeps at least
       3.2 uA (ss_cold), `in` rises by 12 to 14 mV and the full charge reaches the output. The 150 uA
       row holds for the stated sensor only.
     - Project row ``spike_charge`` (peak output with the spiking sensor over that with the stated
       sensor, 0.95 to 1.15) at every corner.
   * - S2
     - No locked corner is fast and hot, where the input potential is lowest and the input sink may
       leave saturation while the cancellation sources do not.
     - serious
     - The sink is sized for a saturation voltage near 0.15 V and the amplifier's input device holds
       `in` near 0.30 V. At ff, 85 C the sink keeps 21 mV (1.08 V) and 25 mV (1.32 V) above its Vdsat.
       The y baseline moves to -297 and -328 mV there, because the bias currents rise with
       temperature.
     - Project rows ``sink_headroom`` at every corner and ``sink_headroom_hot`` at ff, 85 C and both
       supply ends (headroom bench).
   * - S3
     - The outputs idle at a negative differential voltage, which the port table did not say, so a
       user's threshold set from zero would be wrong.
     - moderate
     - The port table states the idle differential output (-200 mV within 120 mV) and the output common
       mode, and the peak is measured from the baseline before the event.
     - Project rows ``output_baseline`` at every corner and ``output_baseline_mismatch`` over 20
       mismatch samples (event bench, ``baseline_mv``).
