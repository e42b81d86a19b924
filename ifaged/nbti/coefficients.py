import math
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

COEFFICIENTS = Path(__file__).resolve().parents[2] / "coefficients" / "nbti.toml"

# physical constants
CHARGE = 1.602176634e-19
BOLTZMANN_EV = 8.617333262e-5
VACUUM_PERMITTIVITY_F_PER_NM = 8.8541878128e-21
ZERO_CELSIUS = 273.15

_ENTRIES = {
    "species": "1", "diffusion": "nm2/s", "reference_temperature": "C",
    "activation_energy_s1": "eV", "activation_energy_s2": "eV", "forward_rate": "1/s",
    "reverse_rate": "nm3/s", "field_scale": "V/nm", "prefactor": "1/C",
    "oxide_thickness": "nm", "oxide_permittivity": "1", "threshold": "V",
}
_ENTRY_KEYS = {"value", "unit", "source", "calibrated"}


class CoefficientError(ValueError):
    pass


@dataclass(frozen=True)
class Coefficients:
    species: int
    diffusion: float
    reference_kelvin: float
    activation_energies: dict
    forward_rate: float
    reverse_rate: float
    field_scale: float
    prefactor: float
    prefactor_calibrated: bool
    oxide_thickness: float
    oxide_permittivity: float
    threshold: float
    path: str = ""

    @property
    def activation_energy(self):
        return self.activation_energies[self.species]

    def with_species(self, species):
        if species not in self.activation_energies:
            raise CoefficientError(f"{self.path}: no activation energy for S = {species}")
        return replace(self, species=species)

    def diffusion_at(self, celsius):
        """D in nm2/s, Arrhenius in kelvin about the reference temperature"""
        kelvin = celsius + ZERO_CELSIUS
        if kelvin <= 0:
            raise CoefficientError(f"temperature {celsius} C is below absolute zero")
        exponent = -self.activation_energy / BOLTZMANN_EV * (1.0 / kelvin - 1.0 / self.reference_kelvin)
        return self.diffusion * math.exp(exponent)

    @property
    def oxide_capacitance(self):
        """Cox in F/nm2"""
        return self.oxide_permittivity * VACUUM_PERMITTIVITY_F_PER_NM / self.oxide_thickness

    def bonds(self, gate_volts):
        """N0 in 1/nm2 at a source-gate voltage"""
        overdrive = gate_volts - self.threshold
        if overdrive <= 0:
            raise CoefficientError(f"stress voltage {gate_volts} V is not above the threshold "
                                   f"{self.threshold} V of {self.path}")
        field = gate_volts / self.oxide_thickness
        return self.prefactor * self.oxide_capacitance * overdrive * math.exp(field / self.field_scale)

    def interface_constant(self, gate_volts):
        """K = kf N0 / kr in 1/nm5, so that the stressed boundary is (K / N_it)^S"""
        return self.forward_rate * self.bonds(gate_volts) / self.reverse_rate

    def shift(self, traps):
        """threshold shift in V of an interface trap density in 1/nm2"""
        return CHARGE * traps / self.oxide_capacitance


def _number(entry, name, path):
    value = entry["value"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CoefficientError(f"{path}: {name}.value {value!r} is not a number")
    return float(value)


def load(path=COEFFICIENTS):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CoefficientError(f"{path}: {error}") from None
    extra = set(data) - set(_ENTRIES)
    if extra:
        raise CoefficientError(f"{path}: unknown coefficient {sorted(extra)[0]}")
    values = {}
    for name, unit in _ENTRIES.items():
        entry = data.get(name)
        if not isinstance(entry, dict):
            raise CoefficientError(f"{path}: coefficient {name} missing")
        unknown = set(entry) - _ENTRY_KEYS
        if unknown:
            raise CoefficientError(f"{path}: unknown key {name}.{sorted(unknown)[0]}")
        for key in ("value", "unit", "source"):
            if key not in entry:
                raise CoefficientError(f"{path}: {name}.{key} missing")
        if entry["unit"] != unit:
            raise CoefficientError(f"{path}: {name}.unit is {entry['unit']!r}, expected {unit!r}")
        if not str(entry["source"]).strip():
            raise CoefficientError(f"{path}: {name}.source is empty")
        values[name] = _number(entry, name, path)
    for name in _ENTRIES:
        if name != "threshold" and values[name] <= 0:
            raise CoefficientError(f"{path}: {name}.value {values[name]} is not positive")
    if values["species"] not in (1.0, 2.0):
        raise CoefficientError(f"{path}: species.value must be 1 or 2")
    calibrated = data["prefactor"].get("calibrated")
    if not isinstance(calibrated, bool):
        raise CoefficientError(f"{path}: prefactor.calibrated must be true or false")
    return Coefficients(
        species=int(values["species"]), diffusion=values["diffusion"],
        reference_kelvin=values["reference_temperature"] + ZERO_CELSIUS,
        activation_energies={1: values["activation_energy_s1"], 2: values["activation_energy_s2"]},
        forward_rate=values["forward_rate"], reverse_rate=values["reverse_rate"],
        field_scale=values["field_scale"], prefactor=values["prefactor"],
        prefactor_calibrated=calibrated, oxide_thickness=values["oxide_thickness"],
        oxide_permittivity=values["oxide_permittivity"], threshold=values["threshold"],
        path=str(path))
