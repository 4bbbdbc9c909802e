"""CLUNE lane model bench."""

from clune import model, spice


def main():
    corner = spice.corner_params()
    folder = spice.run_dir()
    print(f"model bench at {corner['corner']}: {corner['vdd']} V, {corner['temp']} C; "
          "every figure below is from the model, fed by block runs at this corner", flush=True)
    print(f"stated, not measured: random jitter {model.RANDOM_JITTER * 1e12:g} ps rms on each of the data and "
          f"clock paths, TX clock-to-data skew {model.TX_SKEW * 1e12:g} ps", flush=True)
    figures = model.run(folder, report=lambda text: print(text, flush=True))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    spice.bench(main, "model")
