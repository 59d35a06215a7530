# ------------------------------------------------------------------------------
# lv_labels.tcl  reduced net label table of the drawn core
# ------------------------------------------------------------------------------

set device_table {
    en_inv_n          nlv   1     0.15  1        {en_b EN_AZCD VSS}
}

#   net             label
set net_labels {
    en_b            xazcd.en_b
    out2            xAZCD.out2
    vxn_stack       xvxneg.vxn_stack
}
