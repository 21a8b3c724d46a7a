* 50 ohm ports around the package pair, data line driven from src, clock line quiet at both ends
.include package_trace.sp
rsrc src in_d 50
rload out_d 0 50
rnear in_c 0 50
rfar out_c 0 50
xpkg in_d in_c out_d out_c 0 package_pair
