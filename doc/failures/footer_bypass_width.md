# Footer bypass a quarter of its intended width

The first footer bypass was written as `w=2u ng=8`, meant as eight fingers of 2 um. In the kit's sg13_lv devices `w` is the total width, so the bypass was 2 um wide and pulled VSSA down slowly after wake. It is now `w=8u ng=8`, and in the column bench VSSA peaks at 1.2 to 2.8 mV while a cell flips. Every wide device in `cells/` gives its total width in `w`.
