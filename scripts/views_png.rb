# scripts/views_png.rb -- KLayout batch render of a GDS to a PNG (datasheet layout picture).
#   klayout -z -nc -rx -r scripts/views_png.rb -rd gds=X.gds -rd png=X.png [-rd cell=top]
#          [-rd lyp=$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp] [-rd width=900]
gds = $gds or raise "views_png.rb: -rd gds=FILE"
png = $png or raise "views_png.rb: -rd png=FILE"
width = ($width || "900").to_i
lv = RBA::LayoutView::new
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.set_config("text-visible", "false")
lv.load_layout(gds, true)
lv.load_layer_props($lyp, true) if $lyp && File.exist?($lyp)
if $cell && $cell != ""
  top = lv.cellview(0).layout.cell($cell) or raise "views_png.rb: no cell #{$cell}"
  lv.cellview(0).cell = top
end
lv.max_hier
lv.zoom_fit
bb = lv.cellview(0).cell.dbbox
h = [[(width * bb.height / [bb.width, 1e-9].max).round, 120].max, 900].min
lv.save_image(png, width, h)
puts "views_png.rb: wrote #{png} (#{width}x#{h}, #{bb.width.round(1)} x #{bb.height.round(1)} um)"
