[tables]
slews_ns = [0.01, 0.0230506
loads_pf_per_drive = [0.000125]
