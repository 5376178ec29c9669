Cascode gate bar through a dummy
================================

LVS of the bias generator found p3 and vbcp as one net. The metal1 bar that joins the PMOS cascode
gates ran on past the right-hand dummy to reach MP4 and MP4T, and so touched the dummy's gate contact,
which is tied to p3. The same run showed the right-hand dummy between vbcn and p3 rather than between
two p3 strips, because its island listed the strips in the wrong order. The bar now stops at the last
cascode gate and meets the MP4 bar on metal2 over the dummy, and the dummy sits between two p3 strips.
