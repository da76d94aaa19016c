corner_set ci {tt_025C_1v80}
corner_set both {tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95}
corner_set ci {ss_n40C_1v44}
