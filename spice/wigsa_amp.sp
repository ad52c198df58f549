* WIGSA analog macro

.subckt wigsa_amp VDDA VSS DVDD INP INN REF OUT IBIAS BIAS_EN CLAMP

* first stage, gain 10
xstage1 VDDA VSS INP INN V1 V2 IB1 IB2 PDA PDBA wigsa_stage1

* difference stage, gain 2
xdiff VDDA VSS V1 V2 REFB OUT IB3 PDC PDBC wigsa_diffamp

* REF buffer
xref VDDA VSS REF REFB REFB IB4 PDA PDBA wigsa_opamp

* bias, power-down and clamp gates
xbias VDDA VSS DVDD IBIAS BIAS_EN CLAMP REF REFB OUT IB1 IB2 IB3 IB4 PDA PDBA PDC PDBC wigsa_bias

* wire loads, estimates
cwire_out OUT VSS 100f
cwire_refb REFB VSS 80f
cwire_v1 V1 VSS 60f
cwire_v2 V2 VSS 60f
cwire_ib1 IB1 VSS 50f
cwire_ib2 IB2 VSS 50f
cwire_ib3 IB3 VSS 50f
cwire_ib4 IB4 VSS 50f

.ends wigsa_amp
