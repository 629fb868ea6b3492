* sc_core in the form of a capacitance-only extraction, cut down to its capacitors
.subckt sc_core phi1 phi2 sc_hold VREF vsc vota vcz vgp VDD VSS
X0 xarray_vx VSS cap_cmim l=12.8u w=12.8u
X1 xarray_vx VSS cap_cmim l=12.8u w=12.8u
X2 xarray_vx VSS cap_cmim l=12.8u w=12.8u
X3 xarray_vx VSS cap_cmim l=12.8u w=12.8u
X4 xarray_vx VSS cap_cmim l=12.8u w=12.8u
X5 xarray_vx VSS cap_cmim l=12.8u w=12.8u
X6 xarray_vx VSS cap_cmim l=12.8u w=12.8u
X7 xarray_vx VSS cap_cmim l=12.8u w=12.8u
X8 vsc VSS cap_cmim l=12.8u w=12.8u
X9 vsc VSS cap_cmim l=12.8u w=12.8u
X10 vsc VSS cap_cmim l=12.8u w=12.8u
X11 vsc VSS cap_cmim l=12.8u w=12.8u
X12 vsc VSS cap_cmim l=12.8u w=12.8u
X13 vsc VSS cap_cmim l=12.8u w=12.8u
X14 vsc VSS cap_cmim l=12.8u w=12.8u
X15 vsc VSS cap_cmim l=12.8u w=12.8u
X16 vsc VSS cap_cmim l=12.8u w=12.8u
X17 vsc VSS cap_cmim l=12.8u w=12.8u
X18 vsc VSS cap_cmim l=12.8u w=12.8u
X19 vsc VSS cap_cmim l=12.8u w=12.8u
X20 vsc VSS cap_cmim l=12.8u w=12.8u
X21 vsc VSS cap_cmim l=12.8u w=12.8u
X22 vsc VSS cap_cmim l=12.8u w=12.8u
X23 vsc VSS cap_cmim l=12.8u w=12.8u
X24 vsc VSS cap_cmim l=12.8u w=12.8u
X25 vsc VSS cap_cmim l=12.8u w=12.8u
X26 vsc VSS cap_cmim l=12.8u w=12.8u
X27 vsc VSS cap_cmim l=12.8u w=12.8u
X28 vsc VSS cap_cmim l=12.8u w=12.8u
X29 vsc VSS cap_cmim l=12.8u w=12.8u
X30 vsc VSS cap_cmim l=12.8u w=12.8u
X31 vsc VSS cap_cmim l=12.8u w=12.8u
X32 vsc VSS cap_cmim l=12.8u w=12.8u
X33 vsc VSS cap_cmim l=12.8u w=12.8u
X34 vsc VSS cap_cmim l=12.8u w=12.8u
X35 vsc VSS cap_cmim l=12.8u w=12.8u
X36 vsc VSS cap_cmim l=12.8u w=12.8u
X37 vsc VSS cap_cmim l=12.8u w=12.8u
X38 vsc VSS cap_cmim l=12.8u w=12.8u
X39 vsc VSS cap_cmim l=12.8u w=12.8u
X40 vsc VSS cap_cmim l=12.8u w=12.8u
X41 vsc VSS cap_cmim l=12.8u w=12.8u
X42 vsc VSS cap_cmim l=12.8u w=12.8u
X43 vsc VSS cap_cmim l=12.8u w=12.8u
X44 vsc VSS cap_cmim l=12.8u w=12.8u
X45 vsc VSS cap_cmim l=12.8u w=12.8u
X46 vsc VSS cap_cmim l=12.8u w=12.8u
X47 vsc VSS cap_cmim l=12.8u w=12.8u
X48 vsc VSS cap_cmim l=12.8u w=12.8u
X49 vsc VSS cap_cmim l=12.8u w=12.8u
X50 vsc VSS cap_cmim l=12.8u w=12.8u
X51 vsc VSS cap_cmim l=12.8u w=12.8u
X52 vsc VSS cap_cmim l=12.8u w=12.8u
X53 vsc VSS cap_cmim l=12.8u w=12.8u
X54 vsc VSS cap_cmim l=12.8u w=12.8u
X55 vsc VSS cap_cmim l=12.8u w=12.8u
X56 vsc VSS cap_cmim l=12.8u w=12.8u
X57 vsc VSS cap_cmim l=12.8u w=12.8u
X58 vsc VSS cap_cmim l=12.8u w=12.8u
X59 vsc VSS cap_cmim l=12.8u w=12.8u
X60 vsc VSS cap_cmim l=12.8u w=12.8u
X61 vsc VSS cap_cmim l=12.8u w=12.8u
X62 vsc VSS cap_cmim l=12.8u w=12.8u
X63 vsc VSS cap_cmim l=12.8u w=12.8u
X64 vsc VSS cap_cmim l=12.8u w=12.8u
X65 vsc VSS cap_cmim l=12.8u w=12.8u
X66 vsc VSS cap_cmim l=12.8u w=12.8u
X67 vsc VSS cap_cmim l=12.8u w=12.8u
X68 vsc VSS cap_cmim l=12.8u w=12.8u
X69 vsc VSS cap_cmim l=12.8u w=12.8u
X70 vsc VSS cap_cmim l=12.8u w=12.8u
X71 vsc VSS cap_cmim l=12.8u w=12.8u
X72 vsc VSS cap_cmim l=12.8u w=12.8u
X73 vsc VSS cap_cmim l=12.8u w=12.8u
X74 vsc VSS cap_cmim l=12.8u w=12.8u
X75 vsc VSS cap_cmim l=12.8u w=12.8u
X76 vsc VSS cap_cmim l=12.8u w=12.8u
X77 vsc VSS cap_cmim l=12.8u w=12.8u
X78 vsc VSS cap_cmim l=12.8u w=12.8u
X79 vsc VSS cap_cmim l=12.8u w=12.8u
X80 vsc VSS cap_cmim l=12.8u w=12.8u
X81 vsc VSS cap_cmim l=12.8u w=12.8u
X82 vsc VSS cap_cmim l=12.8u w=12.8u
X83 vsc VSS cap_cmim l=12.8u w=12.8u
X84 vsc VSS cap_cmim l=12.8u w=12.8u
X85 vsc VSS cap_cmim l=12.8u w=12.8u
X86 vsc VSS cap_cmim l=12.8u w=12.8u
X87 vsc VSS cap_cmim l=12.8u w=12.8u
X88 vsc VSS cap_cmim l=12.8u w=12.8u
X89 vsc VSS cap_cmim l=12.8u w=12.8u
X90 vsc VSS cap_cmim l=12.8u w=12.8u
X91 vsc VSS cap_cmim l=12.8u w=12.8u
X92 vsc VSS cap_cmim l=12.8u w=12.8u
X93 vsc VSS cap_cmim l=12.8u w=12.8u
X94 vsc VSS cap_cmim l=12.8u w=12.8u
X95 vsc VSS cap_cmim l=12.8u w=12.8u
X96 vsc VSS cap_cmim l=12.8u w=12.8u
X97 vsc VSS cap_cmim l=12.8u w=12.8u
X98 vsc VSS cap_cmim l=12.8u w=12.8u
X99 vsc VSS cap_cmim l=12.8u w=12.8u
X100 vsc VSS cap_cmim l=12.8u w=12.8u
X101 vsc VSS cap_cmim l=12.8u w=12.8u
X102 vsc VSS cap_cmim l=12.8u w=12.8u
X103 vsc VSS cap_cmim l=12.8u w=12.8u
X104 vsc VSS cap_cmim l=12.8u w=12.8u
X105 vsc VSS cap_cmim l=12.8u w=12.8u
X106 vsc VSS cap_cmim l=12.8u w=12.8u
X107 vsc VSS cap_cmim l=12.8u w=12.8u
X108 vsc VSS cap_cmim l=12.8u w=12.8u
X109 vsc VSS cap_cmim l=12.8u w=12.8u
X110 vsc VSS cap_cmim l=12.8u w=12.8u
X111 vsc VSS cap_cmim l=12.8u w=12.8u
X112 vsc VSS cap_cmim l=12.8u w=12.8u
X113 vsc VSS cap_cmim l=12.8u w=12.8u
X114 vsc VSS cap_cmim l=12.8u w=12.8u
X115 vsc VSS cap_cmim l=12.8u w=12.8u
X116 vsc VSS cap_cmim l=12.8u w=12.8u
X117 vsc VSS cap_cmim l=12.8u w=12.8u
X118 vsc VSS cap_cmim l=12.8u w=12.8u
X119 vsc VSS cap_cmim l=12.8u w=12.8u
X120 vsc VSS cap_cmim l=12.8u w=12.8u
X121 vsc VSS cap_cmim l=12.8u w=12.8u
X122 vsc VSS cap_cmim l=12.8u w=12.8u
X123 vsc VSS cap_cmim l=12.8u w=12.8u
X124 vsc VSS cap_cmim l=12.8u w=12.8u
X125 vsc VSS cap_cmim l=12.8u w=12.8u
X126 vsc VSS cap_cmim l=12.8u w=12.8u
X127 vsc VSS cap_cmim l=12.8u w=12.8u
X128 vsc VSS cap_cmim l=12.8u w=12.8u
X129 vsc VSS cap_cmim l=12.8u w=12.8u
X130 vsc VSS cap_cmim l=12.8u w=12.8u
X131 vsc VSS cap_cmim l=12.8u w=12.8u
X132 vsc VSS cap_cmim l=12.8u w=12.8u
X133 vsc VSS cap_cmim l=12.8u w=12.8u
X134 vsc VSS cap_cmim l=12.8u w=12.8u
X135 vsc VSS cap_cmim l=12.8u w=12.8u
X136 vsc VSS cap_cmim l=12.8u w=12.8u
X137 vsc VSS cap_cmim l=12.8u w=12.8u
X138 vsc VSS cap_cmim l=12.8u w=12.8u
X139 vsc VSS cap_cmim l=12.8u w=12.8u
X140 vsc VSS cap_cmim l=12.8u w=12.8u
X141 vsc VSS cap_cmim l=12.8u w=12.8u
X142 vsc VSS cap_cmim l=12.8u w=12.8u
X143 vsc VSS cap_cmim l=12.8u w=12.8u
X144 vsc VSS cap_cmim l=12.8u w=12.8u
X145 vsc VSS cap_cmim l=12.8u w=12.8u
X146 vsc VSS cap_cmim l=12.8u w=12.8u
X147 vsc VSS cap_cmim l=12.8u w=12.8u
X148 vsc VSS cap_cmim l=12.8u w=12.8u
X149 vsc VSS cap_cmim l=12.8u w=12.8u
X150 vsc VSS cap_cmim l=12.8u w=12.8u
X151 vsc VSS cap_cmim l=12.8u w=12.8u
X152 vsc VSS cap_cmim l=12.8u w=12.8u
X153 vsc VSS cap_cmim l=12.8u w=12.8u
X154 vsc VSS cap_cmim l=12.8u w=12.8u
X155 vsc VSS cap_cmim l=12.8u w=12.8u
X156 vsc VSS cap_cmim l=12.8u w=12.8u
X157 vsc VSS cap_cmim l=12.8u w=12.8u
X158 vsc VSS cap_cmim l=12.8u w=12.8u
X159 vsc VSS cap_cmim l=12.8u w=12.8u
X160 vsc VSS cap_cmim l=12.8u w=12.8u
X161 vsc VSS cap_cmim l=12.8u w=12.8u
X162 vsc VSS cap_cmim l=12.8u w=12.8u
X163 vsc VSS cap_cmim l=12.8u w=12.8u
X164 vsc VSS cap_cmim l=12.8u w=12.8u
X165 vsc VSS cap_cmim l=12.8u w=12.8u
X166 vsc VSS cap_cmim l=12.8u w=12.8u
X167 vsc VSS cap_cmim l=12.8u w=12.8u
X168 vcz VDD cap_cmim l=12.8u w=12.8u
X169 vcz VDD cap_cmim l=12.8u w=12.8u
X170 vcz VDD cap_cmim l=12.8u w=12.8u
X171 vcz VDD cap_cmim l=12.8u w=12.8u
X172 vcz VDD cap_cmim l=12.8u w=12.8u
X173 vcz VDD cap_cmim l=12.8u w=12.8u
X174 vcz VDD cap_cmim l=12.8u w=12.8u
X175 vcz VDD cap_cmim l=12.8u w=12.8u
X176 vcz VDD cap_cmim l=12.8u w=12.8u
X177 vcz VDD cap_cmim l=12.8u w=12.8u
X178 vcz VDD cap_cmim l=12.8u w=12.8u
X179 vcz VDD cap_cmim l=12.8u w=12.8u
X180 vcz VDD cap_cmim l=12.8u w=12.8u
X181 vcz VDD cap_cmim l=12.8u w=12.8u
X182 vcz VDD cap_cmim l=12.8u w=12.8u
X183 vcz VDD cap_cmim l=12.8u w=12.8u
X184 vcz VDD cap_cmim l=12.8u w=12.8u
X185 vcz VDD cap_cmim l=12.8u w=12.8u
X186 vcz VDD cap_cmim l=12.8u w=12.8u
X187 vcz VDD cap_cmim l=12.8u w=12.8u
X188 vcz VDD cap_cmim l=12.8u w=12.8u
X189 vcz VDD cap_cmim l=12.8u w=12.8u
X190 vcz VDD cap_cmim l=12.8u w=12.8u
X191 vcz VDD cap_cmim l=12.8u w=12.8u
X192 vcz VDD cap_cmim l=12.8u w=12.8u
X193 vcz VDD cap_cmim l=12.8u w=12.8u
X194 vcz VDD cap_cmim l=12.8u w=12.8u
X195 vcz VDD cap_cmim l=12.8u w=12.8u
X196 vcz VDD cap_cmim l=12.8u w=12.8u
X197 vcz VDD cap_cmim l=12.8u w=12.8u
X198 vcz VDD cap_cmim l=12.8u w=12.8u
X199 vcz VDD cap_cmim l=12.8u w=12.8u
X200 vcz VDD cap_cmim l=12.8u w=12.8u
X201 vcz VDD cap_cmim l=12.8u w=12.8u
X202 vcz VDD cap_cmim l=12.8u w=12.8u
X203 vcz VDD cap_cmim l=12.8u w=12.8u
X204 vcz VDD cap_cmim l=12.8u w=12.8u
X205 vcz VDD cap_cmim l=12.8u w=12.8u
X206 vcz VDD cap_cmim l=12.8u w=12.8u
X207 vcz VDD cap_cmim l=12.8u w=12.8u
X208 vcz VDD cap_cmim l=12.8u w=12.8u
X209 vcz VDD cap_cmim l=12.8u w=12.8u
X210 vcz VDD cap_cmim l=12.8u w=12.8u
X211 vcz VDD cap_cmim l=12.8u w=12.8u
X212 vcz VDD cap_cmim l=12.8u w=12.8u
X213 vcz VDD cap_cmim l=12.8u w=12.8u
X214 vcz VDD cap_cmim l=12.8u w=12.8u
X215 vcz VDD cap_cmim l=12.8u w=12.8u
X216 vcz VDD cap_cmim l=12.8u w=12.8u
X217 vcz VDD cap_cmim l=12.8u w=12.8u
X218 vcz VDD cap_cmim l=12.8u w=12.8u
X219 vcz VDD cap_cmim l=12.8u w=12.8u
X220 vcz VDD cap_cmim l=12.8u w=12.8u
X221 vcz VDD cap_cmim l=12.8u w=12.8u
X222 vcz VDD cap_cmim l=12.8u w=12.8u
X223 vcz VDD cap_cmim l=12.8u w=12.8u
X224 vcz VDD cap_cmim l=12.8u w=12.8u
X225 vcz VDD cap_cmim l=12.8u w=12.8u
X226 vcz VDD cap_cmim l=12.8u w=12.8u
X227 vcz VDD cap_cmim l=12.8u w=12.8u
X228 xota_cz VDD cap_cmim l=12.8u w=12.8u
X229 xota_cz VDD cap_cmim l=12.8u w=12.8u
X230 xota_cz VDD cap_cmim l=12.8u w=12.8u
X231 vota VDD cap_cmim l=12.8u w=12.8u
X232 vota VDD cap_cmim l=12.8u w=12.8u
X233 vota VDD cap_cmim l=12.8u w=12.8u
X234 vota VDD cap_cmim l=12.8u w=12.8u
X235 VSS VSS cap_cmim l=12.8u w=12.8u
X236 VSS VSS cap_cmim l=12.8u w=12.8u
X237 VSS VSS cap_cmim l=12.8u w=12.8u
X238 VSS VSS cap_cmim l=12.8u w=12.8u
X239 VSS VSS cap_cmim l=12.8u w=12.8u
X240 VSS VSS cap_cmim l=12.8u w=12.8u
X241 VSS VSS cap_cmim l=12.8u w=12.8u
X242 VSS VSS cap_cmim l=12.8u w=12.8u
X243 VSS VSS cap_cmim l=12.8u w=12.8u
X244 VSS VSS cap_cmim l=12.8u w=12.8u
X245 VSS VSS cap_cmim l=12.8u w=12.8u
X246 VSS VSS cap_cmim l=12.8u w=12.8u
X247 VSS VSS cap_cmim l=12.8u w=12.8u
X248 VSS VSS cap_cmim l=12.8u w=12.8u
X249 VSS VSS cap_cmim l=12.8u w=12.8u
X250 VSS VSS cap_cmim l=12.8u w=12.8u
X251 VSS VSS cap_cmim l=12.8u w=12.8u
X252 VSS VSS cap_cmim l=12.8u w=12.8u
X253 VSS VSS cap_cmim l=12.8u w=12.8u
X254 VSS VSS cap_cmim l=12.8u w=12.8u
Cw0 VSS xarray_vx 12e-15
Cw1 phi1 xarray_vx 0.5f
Cw2 vsc xarray_vx 1.5e-15
Cw3 VSS vsc 300f
Cw4 vsc xota_vt 200f
Cw5 VDD vcz 40f
.ends sc_core
