"""Behavioural model of the sar_adc conversion (one module a mechanism):

    timing.py     the conversion's schedule (rtl/TIMING.md): sampling instant, strobes, DAC steps
    cdac.py       the capacitor array: unit weights with the kit's MIM mismatch, top-plate charge,
                  the charge each step draws from VREF, top-plate leakage
    sampler.py    the sampled value: tracking lag through the source and Ron(V), kT/C
    comparator.py the decision: offset and input-referred noise
    reference.py  VREF at each strobe: the running reference plus the buffer's response to every
                  step's charge (superposition of the extracted buffer's kick response)
    sar.py        the conversion loop that ties them together
    params.py     the block simulations at one corner that give every parameter above
    measure.py    FFT (SNDR, SFDR, ENOB) and ramp (DNL, INL) measurements
    bench.py      the sign-off command bench `model`; agree.py, conv8's post script (model_err_lsb)
    mismatch.py   the code error's spread over parts with the comparator's, the buffer's and the CDAC's
                  mismatch drawn (command bench `mismatch`, make mismatch)
"""
