* Fuse links of a trimmed part

* Code 10010 with the valid bit, the code that the search finds at tt. Blown links are
* 5 kohm, the low end of the post-program range, and the rest are the kit's intact links.
.subckt links_code18 vin f5 f4 f3 f2 f1 f0
rl5 vin f5 5k
rl4 vin f4 5k
xl3 vin f3 sky130_fd_pr__res_generic_po w=0.5 l=1.35
xl2 vin f2 sky130_fd_pr__res_generic_po w=0.5 l=1.35
rl1 vin f1 5k
xl0 vin f0 sky130_fd_pr__res_generic_po w=0.5 l=1.35
.ends links_code18
