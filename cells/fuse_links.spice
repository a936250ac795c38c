* Fuse links

.subckt fuse_links vin f5 f4 f3 f2 f1 f0
xl5 vin f5 sky130_fd_pr__res_generic_po w=0.5 l=1.35 $ 3 effective squares, about 146 ohm; 0.5 um narrows the neck to 24 mA/um at the 12 mA program current
xl4 vin f4 sky130_fd_pr__res_generic_po w=0.5 l=1.35 $ as xl5
xl3 vin f3 sky130_fd_pr__res_generic_po w=0.5 l=1.35 $ as xl5
xl2 vin f2 sky130_fd_pr__res_generic_po w=0.5 l=1.35 $ as xl5
xl1 vin f1 sky130_fd_pr__res_generic_po w=0.5 l=1.35 $ as xl5
xl0 vin f0 sky130_fd_pr__res_generic_po w=0.5 l=1.35 $ as xl5
.ends fuse_links
