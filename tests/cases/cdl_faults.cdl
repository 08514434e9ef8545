* CDL subcircuits for the reader's tests, one fault each apart from case_continued

.SUBCKT case_continued A VGND VNB
+ VPB VPWR Y
*.PININFO A:I VGND:I VNB:I
*.PININFO VPB:I VPWR:I Y:O
MMP0 Y A VPWR VPB pfet_01v8_hvt w=1.0
+ l=0.15
MMN0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15 topography=normal
+ area=0.063 perim=1.14
.ENDS case_continued

.SUBCKT case_resistor A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15
R1 Y VGND 1k
.ENDS case_resistor

.SUBCKT case_three_nodes A VGND VNB VPB VPWR Y
MMN0 Y A VGND nfet_01v8 w=0.65 l=0.15
.ENDS case_three_nodes

.SUBCKT case_no_value A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15
+ mult= sa=0.265
.ENDS case_no_value

.SUBCKT case_stray_word A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15 sa 0.265
.ENDS case_stray_word

.SUBCKT case_unit A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_01v8 w=0.65u l=0.15
.ENDS case_unit

.SUBCKT case_param A VGND VNB VPB VPWR Y
.PARAM width=0.65
MMN0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15
.ENDS case_param

.SUBCKT case_stray_continuation A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15
* the next line continues a comment
+ sa=0.265
.ENDS case_stray_continuation

.SUBCKT case_pin_info A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Z:O
MMN0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15
.ENDS case_pin_info

.SUBCKT case_pin_direction A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y
MMN0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15
.ENDS case_pin_direction

.SUBCKT case_pin_missing A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I
MMN0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15
.ENDS case_pin_missing

.SUBCKT case_parameter_twice A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15 W=0.42
.ENDS case_parameter_twice

.SUBCKT case_device_twice A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15
MMN0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15
.ENDS case_device_twice

.SUBCKT case_subckt_parameter A VGND VNB VPB VPWR Y width=0.65
MMN0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15
.ENDS case_subckt_parameter

.SUBCKT case_empty A VGND VNB VPB VPWR Y
* no devices
.ENDS case_empty

.SUBCKT case_no_ports
MMN0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15
.ENDS case_no_ports

.SUBCKT case_port_twice A VGND VNB VPB VPWR A
MMN0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15
.ENDS case_port_twice

.SUBCKT case_no_key A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_01v8 w=0.65 =0.15
.ENDS case_no_key

.SUBCKT case_bare_letter A VGND VNB VPB VPWR Y
M Y A VGND VNB nfet_01v8 w=0.65 l=0.15
.ENDS case_bare_letter

.SUBCKT case_twice A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15
.ENDS case_twice

.SUBCKT case_twice A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15
.ENDS case_twice

.SUBCKT case_wrong_end A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15
.ENDS case_other

.SUBCKT case_unended A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15
