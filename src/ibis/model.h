// ---------------------------------------------------------------------------
// model.h  IBIS component and model data
// ---------------------------------------------------------------------------
#pragma once

#include <array>
#include <cmath>
#include <string>
#include <vector>

namespace gadrive::ibis {

// IBIS column order: typ, min, max
enum Column { typ = 0, min = 1, max = 2 };
inline constexpr std::array<const char*, 3> column_names = {"typ", "min", "max"};

// NaN stands for NA
using Triple = std::array<double, 3>;

inline Triple na_triple() { return {NAN, NAN, NAN}; }

// one I-V table with a common voltage column
struct IvTable {
  std::vector<double> voltage;
  std::vector<Triple> current;

  bool empty() const { return voltage.empty(); }
};

// [Ramp] in IBIS form: dV and dt per column
struct Ramp {
  Triple dv_rise = na_triple();
  Triple dt_rise = na_triple();
  Triple dv_fall = na_triple();
  Triple dt_fall = na_triple();
  double r_load  = 50.0;
};

// one [Rising Waveform] or [Falling Waveform] table; time from the input
// edge, voltage at the die per column, fixture to V_fixture through R_fixture
struct Waveform {
  double              r_fixture = 50.0;
  Triple              v_fixture = na_triple();   // V_fixture, V_fixture_min, V_fixture_max
  double              c_fixture = 0.0;           // written only when non-zero
  std::vector<double> time;
  std::vector<Triple> voltage;
};

// one [Driver Schedule] row; NaN stands for NA
struct ScheduleRow {
  std::string model;
  double      rise_on_dly  = NAN;
  double      rise_off_dly = NAN;
  double      fall_on_dly  = NAN;
  double      fall_off_dly = NAN;
};

struct Model {
  std::string              name;
  std::string              model_type;          // I/O, Input, I/O_open_sink, ...
  std::string              polarity = "Non-Inverting";
  std::string              enable   = "Active-Low";
  std::vector<std::string> description;         // comment lines written above the model
  Triple                   c_comp            = na_triple();
  Triple                   temperature_range = na_triple();
  Triple                   voltage_range     = na_triple();
  Triple                   vinl              = na_triple();   // all NaN: keyword omitted
  Triple                   vinh              = na_triple();
  IvTable                  pulldown;
  IvTable                  pullup;
  IvTable                  gnd_clamp;
  IvTable                  power_clamp;
  Ramp                     ramp;
  bool                     has_ramp = false;
  std::vector<Waveform>    rising;              // [Rising Waveform] tables in file order
  std::vector<Waveform>    falling;             // [Falling Waveform] tables in file order
  std::vector<ScheduleRow> driver_schedule;     // empty: no [Driver Schedule]
};

struct Pin {
  std::string name;
  std::string signal;
  std::string model;   // a model or a model selector name, or POWER, GND, NC
};

struct SelectorEntry {
  std::string model;
  std::string description;
};

struct ModelSelector {
  std::string                name;
  std::vector<SelectorEntry> entries;
};

struct File {
  std::string                ibis_version = "7.1";
  std::string                file_name;
  std::string                file_rev;
  std::string                source;
  std::vector<std::string>   notes;
  std::string                component;
  std::string                manufacturer;
  std::vector<Pin>           pins;
  std::vector<ModelSelector> selectors;
  std::vector<Model>         models;

  const Model* find_model(const std::string& name) const {
    for (const auto& model : models)
      if (model.name == name) return &model;
    return nullptr;
  }
};

}  // namespace gadrive::ibis
