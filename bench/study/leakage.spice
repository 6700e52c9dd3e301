* hci_sensor sleep current by device: every FET with its source on VDD, and the divider through Mdsw
Vdd vdd 0 {vdd}
Vp in_p 0 {vdd}
xdut vdd 0 0 in_p 0 in_p 0 vdd vdd g_s g_r g_s g_r out_s out_r hci_sensor
Cload_s out_s 0 100f
Ileak_s out_s 0 1n
Cload_r out_r 0 100f
Ileak_r out_r 0 1n

.control
set num_threads=1
op
let sleep_na = -1e9 * i(vdd)
echo sleep_na = $&sleep_na
let devices_na = 0
let men_p_na = 1e9 * abs(@m.xdut.xmen_p.msky130_fd_pr__pfet_01v8[id])
let devices_na = devices_na + men_p_na
echo men_p_na = $&men_p_na
let mmc_p1_na = 1e9 * abs(@m.xdut.xmmc_p1.msky130_fd_pr__pfet_01v8[id])
let devices_na = devices_na + mmc_p1_na
echo mmc_p1_na = $&mmc_p1_na
let mmc_p2_na = 1e9 * abs(@m.xdut.xmmc_p2.msky130_fd_pr__pfet_01v8[id])
let devices_na = devices_na + mmc_p2_na
echo mmc_p2_na = $&mmc_p2_na
let mhdr_na = 1e9 * abs(@m.xdut.xmhdr.msky130_fd_pr__pfet_01v8[id])
let devices_na = devices_na + mhdr_na
echo mhdr_na = $&mhdr_na
let mo3_na = 1e9 * abs(@m.xdut.xmo3.msky130_fd_pr__pfet_01v8[id])
let devices_na = devices_na + mo3_na
echo mo3_na = $&mo3_na
let mo4_na = 1e9 * abs(@m.xdut.xmo4.msky130_fd_pr__pfet_01v8[id])
let devices_na = devices_na + mo4_na
echo mo4_na = $&mo4_na
let mtie_na = 1e9 * abs(@m.xdut.xmtie.msky130_fd_pr__pfet_01v8[id])
let devices_na = devices_na + mtie_na
echo mtie_na = $&mtie_na
let mmh_p_s_na = 1e9 * abs(@m.xdut.xmmh_p_s.msky130_fd_pr__pfet_01v8[id])
let devices_na = devices_na + mmh_p_s_na
echo mmh_p_s_na = $&mmh_p_s_na
let mmh_p_r_na = 1e9 * abs(@m.xdut.xmmh_p_r.msky130_fd_pr__pfet_01v8[id])
let devices_na = devices_na + mmh_p_r_na
echo mmh_p_r_na = $&mmh_p_r_na
let msa_p1_s_na = 1e9 * abs(@m.xdut.xmsa_p1_s.msky130_fd_pr__pfet_01v8[id])
let devices_na = devices_na + msa_p1_s_na
echo msa_p1_s_na = $&msa_p1_s_na
let msa_p1_r_na = 1e9 * abs(@m.xdut.xmsa_p1_r.msky130_fd_pr__pfet_01v8[id])
let devices_na = devices_na + msa_p1_r_na
echo msa_p1_r_na = $&msa_p1_r_na
let msa_p2_s_na = 1e9 * abs(@m.xdut.xmsa_p2_s.msky130_fd_pr__pfet_01v8[id])
let devices_na = devices_na + msa_p2_s_na
echo msa_p2_s_na = $&msa_p2_s_na
let msa_p2_r_na = 1e9 * abs(@m.xdut.xmsa_p2_r.msky130_fd_pr__pfet_01v8[id])
let devices_na = devices_na + msa_p2_r_na
echo msa_p2_r_na = $&msa_p2_r_na
let msb_p1_s_na = 1e9 * abs(@m.xdut.xmsb_p1_s.msky130_fd_pr__pfet_01v8[id])
let devices_na = devices_na + msb_p1_s_na
echo msb_p1_s_na = $&msb_p1_s_na
let msb_p1_r_na = 1e9 * abs(@m.xdut.xmsb_p1_r.msky130_fd_pr__pfet_01v8[id])
let devices_na = devices_na + msb_p1_r_na
echo msb_p1_r_na = $&msb_p1_r_na
let mso_p_s_na = 1e9 * abs(@m.xdut.xmso_p_s.msky130_fd_pr__pfet_01v8[id])
let devices_na = devices_na + mso_p_s_na
echo mso_p_s_na = $&mso_p_s_na
let mso_p_r_na = 1e9 * abs(@m.xdut.xmso_p_r.msky130_fd_pr__pfet_01v8[id])
let devices_na = devices_na + mso_p_r_na
echo mso_p_r_na = $&mso_p_r_na
let mp0_s_na = 1e9 * abs(@m.xdut.xmp0_s.msky130_fd_pr__pfet_01v8[id])
let devices_na = devices_na + mp0_s_na
echo mp0_s_na = $&mp0_s_na
let mp0_r_na = 1e9 * abs(@m.xdut.xmp0_r.msky130_fd_pr__pfet_01v8[id])
let devices_na = devices_na + mp0_r_na
echo mp0_r_na = $&mp0_r_na
let mpu_s_na = 1e9 * abs(@m.xdut.xmpu_s.msky130_fd_pr__pfet_01v8[id])
let devices_na = devices_na + mpu_s_na
echo mpu_s_na = $&mpu_s_na
let mpu_r_na = 1e9 * abs(@m.xdut.xmpu_r.msky130_fd_pr__pfet_01v8[id])
let devices_na = devices_na + mpu_r_na
echo mpu_r_na = $&mpu_r_na
let mpcharg_s_na = 1e9 * abs(@m.xdut.xmpcharg_s.msky130_fd_pr__pfet_01v8[id])
let devices_na = devices_na + mpcharg_s_na
echo mpcharg_s_na = $&mpcharg_s_na
let mpcharg_r_na = 1e9 * abs(@m.xdut.xmpcharg_r.msky130_fd_pr__pfet_01v8[id])
let devices_na = devices_na + mpcharg_r_na
echo mpcharg_r_na = $&mpcharg_r_na
let rd1_na = 1e9 * abs(@m.xdut.xmdsw.msky130_fd_pr__nfet_01v8[id])
let devices_na = devices_na + rd1_na
echo rd1_na = $&rd1_na
let rest_na = sleep_na - devices_na
echo devices_na = $&devices_na
echo rest_na = $&rest_na
.endc
.end
