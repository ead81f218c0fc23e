import klayout.lay as lay

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
# gds and png are given with klayout -rd
view.load_layout(gds, 0)
view.max_hier()
view.add_missing_layers()
view.zoom_fit()
view.save_image(png, 1600, 1000)
print(f"layout_png: wrote {png}")
