"""The sampled value on each side (bottom-plate sampling: PHI_TOP opening sets the instant).

Tracking lag: the bottom plates follow the input through the bench source Rsrc (with the pin's Cpin)
and the sampling path's Ron(v) (input TG and the CDAC's IN switches, sampler_ron) onto the plates' Cpl,
and the array's current C dv/dt returns through the top-plate switch Rtop to VCMT, so the top plate
sits Rtop Cx dv/dt off VCMT when PHI_TOP opens. For an input slow beside these poles the sampled charge
lags by the first moment of the network:
    tau(v) = Rsrc (Cpin + Cpl) + Ron(v) Cpl + Rtop Cx,      v_sampled = v(t_s) - tau(v) dv/dt
The constant part of tau is a pure delay; its variation with v is the tracking distortion (DR-4).

kT/C: the top-plate switch opening leaves a charge noise of variance kT Cx on each top plate, i.e.
    sigma_X = sqrt(k T / Cx)   per side, independent on the two sides.
"""
import numpy as np

K_B = 1.380649e-23


def tau(v, ron_v, ron_ohm, rsrc, cpin, cpl, rtop=0.0, cx=0.0):
    return rsrc * (cpin + cpl) + np.interp(v, ron_v, ron_ohm) * cpl + rtop * cx


def sampled(v, dvdt, ron_v, ron_ohm, rsrc, cpin, cpl, rtop=0.0, cx=0.0):
    return v - tau(v, ron_v, ron_ohm, rsrc, cpin, cpl, rtop, cx) * dvdt


def ktc_sigma(temp_c, cx):
    return np.sqrt(K_B * (temp_c + 273.15) / cx)
