* three-level quantizer: two strongarm comparators on the bank's threshold pair

.subckt quant VP VN THH THL CKC DP DN VDD VSS

* upper decision, vp - vn above thh - thl
xupper VP VN THH THL CKC DP dpb VDD VSS strongarm

* lower decision, the inputs swapped
xlower VN VP THH THL CKC DN dnb VDD VSS strongarm

.ends
