* ==========================================================================
* crivreg_ss.spice - soft start of stage 1's reference
* ==========================================================================
* VREF reaches VREF_SS through RC, tau about 2 us (2.4 us at ss_cold); the
* loop follows the rising reference, so VOUT rises without overshoot.
* EN_REG low holds VREF_SS low.
.subckt crivreg_ss VIN VSS VREF VREF_SS EN_REG
* 830 kOhm: 61 legs of 26u; VREF's 10 kOhm source sees at most 0.42 uA
XRSS  VREF VREF_SS VSS rppd w=0.5u l=26u b=60
* 2.4 pF: R and C sized for the least area at tau 2 us; also filters
* VREF's noise above 80 kHz
XCSS  VREF_SS VSS cap_cmim w=40u l=40u
* two inverters: ENB and ENA, EN_REG buffered; minimum W, L 0.2u
XI1   ENB  EN_REG VIN VIN sg13_lv_pmos w=0.3u l=0.2u
XI2   ENB  EN_REG VSS VSS sg13_lv_nmos w=0.3u l=0.2u
XI3   ENA  ENB    VIN VIN sg13_lv_pmos w=0.3u l=0.2u
XI4   ENA  ENB    VSS VSS sg13_lv_nmos w=0.3u l=0.2u
* holds VREF_SS low. It returns to ENA, not VSS: running, it sees
* VGS = -VREF_SS, where a switch at VGS = 0 would leak 15 nA at ff_hot,
* 12 mV across 830 kOhm.
XMSS  VREF_SS ENB ENA VSS sg13_lv_nmos w=0.3u l=0.5u
.ends crivreg_ss
