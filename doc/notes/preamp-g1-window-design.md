# G1 in its operating window

G1 is sized from the window that the input pair leaves below its own sources. The gates sit at the capsule's DC level of 0 V, so the sources sit one |Vgs| above ground, and everything that carries the signal current below the pair (its drain margin, the folding node's swing, the NMOS sinks and their degeneration) has to fit under that. This note gives the equations, the numbers at each corner, and the sizes that follow. The figures come from the benches named beside them at commit c03afd4 unless a trial is named.

## Equations

The pair degenerates through Rs and, because its wells sit on a fixed node, through its body effect as well:

    Gm = gm / (1 + T),   T = (gm + gmbs) Rs,   V_eff = I_pair / Gm = I_pair Rs (1 + gmbs/gm) + I_pair / gm

The window below the source, at the peak of a 100 mVpp input (MIC 50 mV below rest), must hold

    V_S - dV_S  >=  Vdsat_p + 50 mV  +  dV_F  +  Vdsat_n + 50 mV  +  V_H

where V_S is the pair's source at rest, dV_S its fall at the peak (about T/(1+T) of 50 mV), dV_F the swing of the folding node, Vdsat_p and Vdsat_n the saturation voltages of pair and sink, and V_H the drop across the sink's degeneration. The folding node swings because the NMOS cascode's current moves with the signal:

    dV_F = n U_T ln((I_c + i) / (I_c - i))

with I_c the cascode current and i the signal current (Gm times 50 mV, about 15 uA). A degenerated sink of current I_sink with V_H across its resistor makes at least 4kT I_sink / V_H of noise current, so the two sinks refer to MIC as

    v_n^2 >= 8kT I_sink V_eff^2 / (V_H I_pair^2)

Rs adds 2 x 4kT Rs, R1 adds 2 x 4kT R1 / A^2 with A the preamp gain. Flicker of each device that carries signal current falls as 1/(W L) at the same W/L, so the pair, the sinks, the loads and A1's first stage are long and wide at the W/L that their headroom asks for.

Each input's junction noise, with g0 the zero-bias conductance on the node and C the node's capacitance, integrates from 20 Hz to

    v_j^2 = 4kT g0 / (4 pi^2 C^2 f_low)

MIC holds about 7 pF (the capsule's 2.5 pF in series and 2.5 pF in shunt, the 2 pF pad and G1's input), REF 30 pF.

## The pair and its wells

The pair is pfet_01v8_lvt, 1200 um / 2 um a side at 100 uA. Operating points of the pair alone at 100 uA with the gate at 0 V (a design deck outside the benches) give:

| Corner | Source, well on source | Source, well 0.35 V above | Vdsat | gm/Id |
|---|---|---|---|---|
| tt | 0.517 V | 0.600 V | 0.094 V | 15.7 |
| ss_hot | 0.495 V | 0.580 V | 0.104 V | 14.4 |
| ss_cold | 0.724 V | 0.805 V | 0.073 V | 19.1 |
| ff_cold | 0.560 V | 0.640 V | 0.082 V | 18.4 |
| ff_hot_lv | 0.347 V | 0.418 V | 0.115 V | 13.5 |

The window is roughly the pair's |Vt|, and body effect adds to it. The wells therefore sit on VCM (0.90 V), which the references hold fixed across supply corners. That keeps the supply off the gates, gives about 0.3 V of reverse well bias at the hot corners (80 mV more window than source-tied wells), and carries neither the tail's noise nor the signal's common mode. At ss_cold the sources come within 0.1 V of VCM at the positive peak, and at -40 C that junction stays off.

Two other well nodes were tried in copies of G1 and dropped (see the attempts note). On a node that follows the tail, the tail's current noise moves the wells, and the gate-to-well capacitance turns that common-mode motion into differential noise, because MIC (7 pF) and REF (30 pF) divide it differently: 38 uVrms at tt. Tied to the sources, the window at ss_hot is 10 mV short for pair and sink together.

With Rs = 2.09 kohm (four units of 8.35 kohm in parallel, for matching), gm = 1.54 mS and gmbs = 0.35 mS at tt, T is 3.95 counting gmbs and Gm is 300 uS (g1_linearity reads 302 uS), so R1 = 18.8 kohm gives 15 dB.

## Folding node

The NMOS cascodes are biased from the tail node. A divider (RK over RF, 160 kohm, 5 uA) sets FX to 0.462 of the tail node, and a replica cascode at the cascodes' current density (MNX) puts NCAS one Vgs above FX, so that each folding node sits at FX. The tail node is the pair's source plus I_pair Rs, so the folding node follows the sources across corners. A resistor drop below the tail was tried first. It moves with the resistor corner while the pair's need does not (res high at ss_hot, low at ff_cold), and no single value kept both pair and sink 50 mV inside saturation at ss_hot and ff_cold. The divider's ratio has no resistor corner.

## Sinks, cascodes and loads

The sinks (nfet_01v8, 2000 um / 10 um) carry 127 uA: the pair's 100 uA and 24 uA for the cascodes and PMOS loads. RD is 1.35 kohm in four units, so V_H is 0.17 V at tt and 0.20 V at ss_hot (res high), which is what ss_hot leaves once pair and sink each keep 50 mV. At ss_hot (V_eff = 100 uA / 257 uS = 0.39 V) the sink equation gives 19 nV/rtHz, 2.8 uV in band, and ngspice's contributions give RD 2.2 uV and the sink transistors 1.8 uV of the 4.03 uV amplifier share.

The cascodes and PMOS loads carry 24 uA, twice the first choice: at 12 uA the folding node swung 50 mV between the peaks and G1's HD3 read -55 dBc at tt; at 24 uA it reads -66 dBc. A DC sweep with the folding nodes held by ideal sources reads -72 to -75 dBc at tt, so the remaining third-order distortion is the pair's and the sinks' own output conductance near the edge of the window.

The sink replica runs at 20 uA (1/6.35 of a sink). The sinks' gates hold about 300 pF, and at 5 uA they charged too slowly at ss_cold: G1's tail was still at VDD when INIT fell, and startup read preamp_dm_mv -802 at ss_cold.

## Bias

Every mirror in the tail's path is degenerated (0.1 V on the NMOS mirrors from IB, 0.15 V on the PMOS ones), because the tail carries 40 times the reference branch's current noise and any common-mode motion of the pair reaches MIC and REF unequally. The PMOS bias mirrors are lvt so that 0.15 V of degeneration still fits at 1.62 V.

## Clamps and REF

Each input has six diode_pd2nw_05v5 in series toward VSS and, from VSS, one diode_pw2nd_05v5 with five diode_pd2nw_05v5 above it, n-wells toward the input, every diode with `rs_int=0`. At 85 C the stacks conduct 12.5 pS an input. REF carries 30 pF in two MIMs. Each INIT switch (nfet_01v8, 0.42 um wide) puts an unstacked drain junction (16.6 pS at 85 C) and its off channel on its input, and sets the floor of the junction share: 25.3 pS on MIC with the switch 8 um long, 29 pS on REF with 4 um. The lengths are as long as start-up allows. INIT must settle each input within the 10 us before it falls, and with the 16 um switch on MIC startup read preamp_dm_mv -67 at tt; a 20 um switch failed the operating point at the ss corners, and the kit has no model for 30 um at this width.

## Results

| Figure | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|
| gain_db | 15.03 | 14.97 | 15.50 | 15.10 | preamp_ac |
| vn_uvrms | 3.50 | 4.98 | | | preamp_noise |
| vn_amp_uvrms | 3.44 | 4.03 | | | preamp_noise |
| vn_junction_mic_uvrms, estimate | 0.61 | 2.81 | | | preamp_noise |
| vn_junction_ref_uvrms, estimate | 0.20 | 0.85 | | | preamp_noise |
| g1_headroom.min_margin_mv | 91.1 | 55.5 | 92.2 | 136.7 | g1_headroom |
| G1 HD2 / HD3 at 50 mV, dBc | -63.3 / -65.6 | -50.2 / -60.4 | -58.9 / -77.6 | -64.2 / -69.9 | g1_linearity |
| psr_mic_db / psr_ref_db at 217 Hz | -63.3 / -73.0 | -62.0 / -72.5 | -66.1 / -76.7 | -64.7 / -73.6 | preamp_ac |

ngspice's noise contributions split the amplifier share by power as follows (preamp_noise):

| Group | tt | ss_hot |
|---|---|---|
| G1 RD | 28.5% | 28.9% |
| G1 sinks | 21.7% | 19.0% |
| G1 Rs | 16.8% | 17.5% |
| G1 pair | 9.0% | 7.8% |
| G1 PMOS loads | 8.7% | 8.9% |
| A1 first stage | 6.6% | 6.4% |
| R1 | 3.3% | 3.4% |
| G1 cascodes | 1.4% | 3.3% |
| the rest (bias, CMFB, A1 second stage) | 4.1% | 4.8% |
| flicker of the sinks, the pair and A1's first stage | 20.3% | 16.1% |

The supply path to MIC was 0.19 V/V (-14 dB) and to REF 0.24 V/V (-12 dB) with the wells at VDD. The junction share at tt is the gmin estimate and reads high. G1 draws about 290 uA at tt (the preamp, A1 and the two bias inputs 385 uA in preamp_offset), 40 uA over the plan's line: the cascodes' 24 uA a side and the sink replica's 20 uA are what the distortion and start-up asked for.
