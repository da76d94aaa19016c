corner_set ci {xx_025C_1v80}
