# A TopMetal1 lead that left a MIM without covering it

The first drawing took each MIM's top plate out on a TopMetal1 tab that covered only part of the plate. The kit's deck reported MIM.e at every such cap: TopMetal1 must cover the whole MIM where it leaves it. layout/hyaquad_core.py now draws TopMetal1 over the whole MIM, 0.04 um beyond its edge, and the lead grows out of that.
