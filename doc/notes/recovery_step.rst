What sets the recovery residual
===============================

When S_rst opens at the end of blanking, OUTP starts from X plus the charge
that the reset switch leaves on CF, and the transconductor then pulls it back
to its recording level with the time constant CF/gm_f. The step is

    step = injection + (X - REF) - (OUTP - REF)

where X - REF is the OTA offset, and OUTP - REF while recording is the
transconductor's offset plus the current into X over gm_f. The residual 1 ms
after blanking is what is left of the step, 60 to 65 % of it.

Failure
-------

Not a failure of a row. The residual is well inside the specification's
100 uV, but the OTA offset is about twice what the recovery budget carries.

Cause
-----

The terms were read from the ``recovery`` waveforms (``recovery_waves.txt``
in each run's folder) of ``signoff sim signoff/shoal_front.toml recovery
--corner C --samples 0`` and ``--corner tt --samples 10`` and
``--corner ff_hot --samples 10`` (schematic). The offsets are averages over
the 0.5 ms before the pulse, and the injection is the jump of OUTP between
2 us before and 20 us after S_rst opens. All values are in mV at OUTP, and
the residual is input-referred at the lowest allowed gain of 42.17.

==================  ==============  ==============  ==============  ==============
Run                 OTA offset      OUTP - REF      Injection       Residual
==================  ==============  ==============  ==============  ==============
tt                  0.01            -0.25           -1.04           14.7 uV
ss_cold             0.00            -0.72           -1.44           12.2 uV
ff_hot              0.03            1.23            0.01            20.2 uV
tt, 10 samples      -1.74 to 1.30   -1.68 to 0.77   -1.25 to -0.76  2.4 to 49.0 uV
ff_hot, 10 samples  -2.01 to 1.51   -0.42 to 2.03   -0.35 to 0.78   0.1 to 59.5 uV
==================  ==============  ==============  ==============  ==============

At the corners the step is at most 1.2 mV. The charge that S_rst leaves
after its dummies sets it at tt and ss_cold, and the recording level at
ff_hot, where the transconductor's offset and the current into X add up to
1.23 mV. Of this the switches' current into X is 0.10 pA at ff_hot, or
0.45 mV over the trimmed gm_f of about 220 pS (0.02 pA at tt).

In the samples the OTA offset and the recording level set the residual, and
the injection is the smallest term. The worst sample (ff_hot, sample 2,
59.5 uV) has -1.73 mV of OTA offset and +2.03 mV of recording level, so its
step is -4.1 mV. The OTA offset reaches 2.0 mV in 20 samples, against the
1 mV at 3 sigma that the recovery budget carries for it.

The pad returns within 10 uV of its pre-pulse level 0.1 ms after blanking,
and TOP moves by 0.08 mV during the blank at tt, 0.14 mV at ff_hot and
1.9 mV at ss_cold, which RECONNECT absorbs. Neither reaches the output.

Fix
---

None needed for the rows. A smaller residual in the samples needs a smaller
OTA offset, or a smaller transconductor offset, which the trim does not
remove.
