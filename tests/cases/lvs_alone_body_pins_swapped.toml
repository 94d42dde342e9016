cell = "olrow_pfal__inv_1"
caught_by = "lvs_alone"
note = "The body pins' labels exchanged (VPB at the substrate mark, VNB at the n-well's): extracted alone, the nfet's body is no longer VNB nor the pfet's VPB."
[[edits]]
op = "swap_labels"
a = "VPB"
b = "VNB"
