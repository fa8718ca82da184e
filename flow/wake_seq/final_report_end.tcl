# The stock report step ends by drawing images through the GUI, which hung without a display on the null
# output net of a clock-tree load cell. The images are not used, so the step stops here.
exit
