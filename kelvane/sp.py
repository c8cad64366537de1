from kelvane import post, sparams


def pair(folder, stem):
    names = ("frequency", "v(port1)", "v(port2)")
    return sparams.network(post.load(folder, f"{stem}_p1.raw", *names),
                           post.load(folder, f"{stem}_p2.raw", *names), stem)


def compute():
    folder = post.run_folder()
    return (sparams.band_figures(pair(folder, "sp_band"))
            + sparams.wide_figures(pair(folder, "sp_wide")))


if __name__ == "__main__":
    post.main("kelvane.sp", compute)
