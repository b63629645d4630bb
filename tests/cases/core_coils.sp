.subckt coils tx ant bal vss
ltx tx tx_loss 1.7n
rtx_loss tx_loss vss 2.62
lbal bal bal_loss 1.5n
rbal_loss bal_loss bank 2.31
lprimary ant primary_loss 5n
rprimary_loss primary_loss bal 6.4
lsecondary lna_in secondary_loss 5n
rsecondary_loss secondary_loss vss 6.4
.ends coils
