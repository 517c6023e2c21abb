* rx_dram: the DRAM-side write receiver.
*   60 ohm ODT to VDDQ on the DQ and the DQS pad, the DQS receiver against Vref, and two
*   StrongARM slicers on the DQ pad against Vref: r on the rising strobe (dqs_t), f on the
*   falling strobe (dqs_c rising).
*   Supplies, one port a domain so that the lane bench reads each one's energy: the DQ ODT, the
*   DQS ODT, the receiver's input stage (vddq_rx), its restore (vdd_rx), and the slicers
*   (vdd_slc). iref takes the bench's 100 uA.
.subckt rx_dram dqpad dqspad vref iref en qr qbr qf qbf dqs_t dqs_c vddq_odt_dq vddq_odt_dqs
+ vddq_rx vdd_rx vdd_slc vss
xodtdq  dqpad  vddq_odt_dq  odt60
xodtdqs dqspad vddq_odt_dqs odt60
xdqsrx  dqspad vref iref en dqs_t dqs_c vddq_rx vdd_rx vss dqs_rx
xsar    dqpad vref dqs_t qr qbr vdd_slc vss sa_slicer
xsaf    dqpad vref dqs_c qf qbf vdd_slc vss sa_slicer
* wire from the receiver to each slicer's clock (estimate until drawn)
cwt dqs_t vss 20f
cwc dqs_c vss 20f
* wire from the DQ pad to both slicer inputs and from Vref to both
cwdq dqpad vss 10f
cwvr vref  vss 10f
.ends rx_dram
