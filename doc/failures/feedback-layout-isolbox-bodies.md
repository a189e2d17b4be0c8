# Bodies in the isolboxes

Magic extracts each generator cell with a substrate node of its own, and a device drawn inside a deep n-well kept that node (`sg13_hv_nmos_LPKFXQ_1/sub`) instead of its box's p-well on the tap. The netlist's elements, shifters and input switches all had floating bodies.

Fix: each box paints its p-well, and the drawing script flattens the layout before it extracts, so every body inside a box lands on the p-well and the box's tie.
