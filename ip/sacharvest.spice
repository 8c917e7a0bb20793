* sacharvest top level, connections only
.subckt sacharvest rf vout vss vref trim0 trim1 trim2 pgood
xbank rf trim0 trim1 trim2 vss trim_bank
xrect rf vout vss rectifier
xdiv vout tap_fall tap_rise tap_clamp vss divider
xbias vout ibias_pg ibias_clamp vss bias
xclamp vout tap_clamp vref ibias_clamp vss clamp
xpg vout tap_rise tap_fall vref ibias_pg pgood vss pgood
.ends sacharvest
