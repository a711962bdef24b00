* ==========================================================================
* crivreg_ss.spice - soft start, ramp-start delay, reference bypass
* ==========================================================================
* EN_REG low: VREF_SS held low, the VREF path open, DIS high (the VOUT
* discharge on). EN_REG high: after some 0.1 us the hold and discharge
* release and VREF reaches VREF_SS through RC, tau about 2 us (2.4 us at
* ss_cold). BYPASS high shorts the resistor in regulation.
.subckt crivreg_ss VIN VSS VREF VREF_SS EN_REG BYPASS NB DIS
* 830 kOhm: 61 legs of 26u; VREF's 10 kOhm source sees at most 0.42 uA
XRSS  VREF RSE VSS rppd w=0.5u l=26u b=60
* VREF path switch at the capacitor's end; minimum L leaks least here
XMSW  RSE  SSR VREF_SS VSS sg13_lv_nmos w=0.3u l=0.13u
* 2.4 pF: R and C sized for the least area at tau 2 us
XCSS  VREF_SS VSS cap_cmim w=40u l=40u
* bypass, 0.27 to 0.56 kOhm: the 830 kOhm's noise shunted in ON;
* minimum L leaks least (17 nA at ff_hot, VGS 0)
XMBY  VREF BYPASS VREF_SS VSS sg13_lv_nmos w=4u l=0.13u

* ---- ramp-start delay ----
* DLY held at VIN while EN_REG is low; one NB unit then discharges the
* capacitor: about 0.1 us, while VG falls to the pass threshold
XD1   DLY  EN_REG VIN VIN sg13_lv_pmos w=0.3u l=0.2u
XD2   DLY  EN_REG nd  VSS sg13_lv_nmos w=0.3u l=0.2u
XD3   nd   NB     VSS VSS sg13_lv_nmos w=3u l=6u
* some 0.14 pF of NMOS gate: in inversion over DLY's useful swing
XCD   VSS  DLY  VSS VSS sg13_lv_nmos w=4u l=4u
* SSEN high once DLY has fallen; DIS its inverse, to the discharge
XD4   SSEN DLY  VIN VIN sg13_lv_pmos w=0.3u l=0.2u
XD5   SSEN DLY  VSS VSS sg13_lv_nmos w=0.3u l=0.2u
XD6   DIS  SSEN VIN VIN sg13_lv_pmos w=1u l=0.13u
XD7   DIS  SSEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* SSR rises after DIS has fallen
XD8   SSR  DIS  VIN VIN sg13_lv_pmos w=0.3u l=0.2u
XD9   SSR  DIS  VSS VSS sg13_lv_nmos w=0.3u l=0.2u
* holds VREF_SS low while DIS is high. It returns to SSR, not VSS:
* running, it sees VGS = -VREF_SS.
XMSS  VREF_SS DIS SSR VSS sg13_lv_nmos w=0.3u l=0.5u
.ends crivreg_ss
