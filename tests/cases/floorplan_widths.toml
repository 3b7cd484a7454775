# cell widths in um, each a whole number of 0.48 um sites

# small enough for one row
[small]
cml_dffand = 9.6
cml_dff = 4.8
cml_buf_1 = 1.92
cml_buf_2 = 2.88
cmos_to_cml = 1.44

# first sizing point halved, too wide for one row
[halved]
cml_dffand = 50.4
cml_dff = 45.12
cml_buf_1 = 7.68
cml_buf_2 = 11.52
cmos_to_cml = 10.08

# first sizing point, too wide for any floorplan
[full]
cml_dffand = 100.8
cml_dff = 90.24
cml_buf_1 = 15.36
cml_buf_2 = 23.04
cmos_to_cml = 20.16
