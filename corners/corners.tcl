# Corner sets by name. A name reads process_temperature_supply as the kit writes it
# (ss_n40C_1v44 is the ss section at -40 C and 1.44 V).

corner_set both {tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95}
corner_set hd_only {
    tt_100C_1v80 ss_100C_1v40 ss_100C_1v60 ss_n40C_1v28 ss_n40C_1v35 ss_n40C_1v40
    ss_n40C_1v60 ss_n40C_1v76 ff_100C_1v65 ff_n40C_1v56 ff_n40C_1v65 ff_n40C_1v76
    ff_n40C_1v95
}
corner_set model_written {tt_085C_1v70 ss_125C_1v50 ff_n20C_1v85}
corner_set ci {tt_025C_1v80}
