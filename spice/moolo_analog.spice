* moolo_analog: every analog block of the macro and both transformers
.subckt moolo_analog VIN VDDL VSS IBIAS EN_LDO REF_FAST EN_CORE VB_FAST VCTRL
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 LO_IP LO_IN LO_QP LO_QN AMP_OK

* enables shifted to VIN
Xshift_en EN_LDO en_hv en_hvb VIN VDDL VSS moolo_lvlshift
Xshift_fast REF_FAST fast_hv fast_hvb VIN VDDL VSS moolo_lvlshift

* regulator and bias
Xldo VIN VSS IBIAS nbias en_hv en_hvb fast_hv fast_hvb vddc vddc moolo_ldo
Xbias vddc VSS nbias EN_CORE VB_FAST vb ndet moolo_bias

* VCO and divider, transformers cross-coupled
Xcore vddc VSS g1 g2 d1 d2 t1 t2 ip in qp qn VCTRL
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 moolo_core
Xxfmr1 g1 vb d2 t2 moolo_xfmr
Xxfmr2 g2 vb d1 t1 moolo_xfmr

* LO buffers and amplitude detector
Xbuf vddc VSS EN_CORE ip in qp qn LO_IP LO_IN LO_QP LO_QN moolo_lobuf
Xdetect vddc VDDL VSS EN_CORE g1 g2 ndet AMP_OK moolo_detect

* estimated wire loads between blocks
Cw_vddc vddc VSS 200f
Cw_vb vb VSS 20f
Cw_nbias nbias VSS 15f
Cw_ndet ndet VSS 15f
Cw_ip ip VSS 10f
Cw_in in VSS 10f
Cw_qp qp VSS 10f
Cw_qn qn VSS 10f
Cw_en_hv en_hv VSS 5f
Cw_fast_hv fast_hv VSS 5f
.ends moolo_analog
