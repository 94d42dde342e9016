# Damaged template description (QA kit): our library's row facts with the VPC rail left
# out. Run against lef/olrow_pfal.lef, whose PFAL cells have VPC pins, the kit must stop
# with an error naming this file and the LEF (not report `vpc` as not applicable).
caught_by = "qa.inputs"   # read by the QA tests (bad_inputs_give_clear_errors_and_no_report)

[library]
name = "olrow_pfal"

[site]
name = "olrow_pfal_site"
width = 460
height = 5440

[tracks]
li1_x = [460, 230]
met1_y = [340, 170]
met2_x = [460, 230]

[rails]
width = 480
VGND = 0
VPWR = 5440

[wells]
nwell = [2990, 5630]
psdm = [2720, 5245]
nsdm = [195, 2720]

[tap]
max_spacing = 27600
lu_limit = 15000
