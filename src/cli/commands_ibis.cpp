// ---------------------------------------------------------------------------
// commands_ibis.cpp  write, release and ibis-json steps
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <stdexcept>
#include <string>
#include <tuple>
#include <vector>

#include <nlohmann/json.hpp>

#include "characterise/characterise.h"
#include "characterise/corners.h"
#include "characterise/source_directory.h"
#include "characterise/tables.h"
#include "cli/commands.h"
#include "ibis/crossings.h"
#include "ibis/json.h"
#include "ibis/loads.h"
#include "ibis/reader.h"
#include "ibis/writer.h"

namespace gadrive::cli {

using json = nlohmann::json;

namespace {

const char* table_names[] = {"pulldown", "pullup", "gnd_clamp", "power_clamp"};

ibis::IvTable& table_of(ibis::Model& model, const std::string& name) {
  if (name == "pulldown") return model.pulldown;
  if (name == "pullup") return model.pullup;
  if (name == "gnd_clamp") return model.gnd_clamp;
  return model.power_clamp;
}

std::string describe_vector(const characterise::Mode& mode) {
  std::string text = "Vector:";
  for (const auto& [pin, level] : mode.vector) text += " " + pin + "=" + (level == "0" ? "0" : "1");
  return text + ".";
}

// drive-mode bits, slew and enable, for the selector line
std::string short_vector(const characterise::Mode& mode) {
  auto bit = [&mode](const char* pin) {
    auto found = mode.vector.find(pin);
    return found == mode.vector.end() ? std::string("?") : found->second == "0" ? "0" : "1";
  };
  return "DM=" + bit("DM[2]") + bit("DM[1]") + bit("DM[0]") + " SLOW=" + bit("SLOW") +
         " OE_N=" + bit("OE_N");
}

std::string short_number(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.3g", value);
  return text;
}

// three significant figures in fixed notation
std::string three_figures(double value) {
  int magnitude = value == 0.0 ? 0 : static_cast<int>(std::floor(std::log10(std::fabs(value))));
  int decimals  = std::max(0, 2 - magnitude);
  char text[48];
  std::snprintf(text, sizeof text, "%.*f", decimals, value);
  return text;
}

// "a", "a and b", "a, b and c"
std::string listed(const std::vector<std::string>& words) {
  std::string text;
  for (size_t index = 0; index < words.size(); ++index) {
    if (index > 0) text += index + 1 == words.size() ? " and " : ", ";
    text += words[index];
  }
  return text;
}

// ---------------------------------------------------------------------------
// release notes
// ---------------------------------------------------------------------------
struct LeftOut {
  std::vector<std::string> models;
  std::vector<std::string> corners;
};

// models grouped by the corners they leave out, in file order
std::string left_out_note(const std::vector<LeftOut>& groups) {
  std::string note;
  for (const auto& group : groups) {
    std::vector<std::string> columns;
    for (const auto& corner : group.corners)
      columns.push_back(ibis::column_names[characterise::corner_named(corner).column]);
    bool several = group.corners.size() > 1;
    note += listed(group.models) + (group.models.size() > 1 ? " leave" : " leaves") + " out the " +
            listed(group.corners) + (several ? " corners (" : " corner (") + listed(columns) +
            (several ? " columns). " : " column). ");
  }
  return note +
         "Those columns are written as NA because DC playback or the edges failed at that "
         "corner. A simulator uses the typical data in place of an NA column, so a run at a "
         "left-out corner gets the typical column's tables, waveforms, C_comp, [Ramp], ranges "
         "and thresholds.";
}

// the crossing bounds that the kept staged models met on the held-out loads
std::string staged_bound_note() {
  char bound[512];
  std::snprintf(bound, sizeof bound,
                "On the held-out loads the staged models met the transistor pad's crossings "
                "within %g%% of each crossing's time from the OUT edge or %g ps, whichever is "
                "larger, at every kept column, except on falling edges into one resistor from "
                "PAD to a rail, where they met %g%% or %g ps.",
                ibis::crossing_time_fraction * 100, ibis::crossing_time_floor * 1e12,
                ibis::resistor_fall_ratio_limit * ibis::crossing_time_fraction * 100,
                ibis::resistor_fall_ratio_limit * ibis::crossing_time_floor * 1e12);
  return std::string(bound) +
         " On such a load the pad's pull-down current at one time and PAD level depends on how "
         "far PAD has fallen since the edge began, which functions of time times I-V tables "
         "cannot follow.";
}

// The figures are read for every kept column, and a missing one stops the
// release, because a compatibility table with a gap would read as complete.
std::vector<std::string> single_stage_notes(const Paths& paths, const ibis::Model& model,
                                             const std::vector<std::string>& kept_corners,
                                             const std::vector<ibis::Load>& loads) {
  std::map<std::string, std::vector<std::string>> rows;
  for (const auto& corner : kept_corners) {
    std::string path = paths.build + "/edges/" + corner + "/" + model.name + ".json";
    if (!std::filesystem::exists(path))
      throw std::runtime_error(path + ": missing; the single-stage figures of " + model.name +
                               " at " + corner + " come from gadrive edges");
    json data = json::parse(characterise::read_text(path));
    if (!data.contains("single_stage_held_out") ||
        !data["single_stage_held_out"].contains("by_load"))
      throw std::runtime_error(path + ": no single_stage_held_out by_load figures; run gadrive "
                               "edges again");
    const json& by_load = data["single_stage_held_out"]["by_load"];
    std::string column  = ibis::column_names[characterise::corner_named(corner).column];
    for (const auto& load : loads) {
      if (!by_load.contains(load.name) || !by_load[load.name].is_number())
        throw std::runtime_error(path + ": single_stage_held_out has no figure for the load " +
                                 load.name);
      rows[load.name].push_back(column + " " + three_figures(by_load[load.name].get<double>()));
    }
  }

  char bound[96];
  std::snprintf(bound, sizeof bound, "%g%% of the crossing's time from the OUT edge or %g ps",
                ibis::crossing_time_fraction * 100, ibis::crossing_time_floor * 1e12);
  std::vector<std::string> notes = {
      "A simulator without [Driver Schedule] uses " + model.name +
      "'s own tables and waveforms, a single-stage reading. On the held-out loads below that "
      "reading gets crossing errors of the size listed, each the worst crossing error over its "
      "bound (" + std::string(bound) + ", whichever is larger), as measured by gadrive edges in "
      "the run that wrote this file."};
  for (const auto& load : loads) {
    std::string row = load.name + ":";
    for (size_t index = 0; index < rows[load.name].size(); ++index)
      row += (index == 0 ? " " : ", ") + rows[load.name][index];
    notes.push_back(row);
  }
  return notes;
}

}  // namespace

// ---------------------------------------------------------------------------
// write
// ---------------------------------------------------------------------------
int run_write(const Arguments& arguments) {
  arguments.allow({"build", "kit", "mode", "spice"});
  Paths paths             = paths_of(arguments);
  characterise::Mode mode = mode_of(paths);

  ibis::Model model;
  model.name       = mode.model;
  model.model_type = mode.model_type;
  model.enable     = mode.enable_active == "0" ? "Active-Low" : "Active-High";
  model.description = {describe_vector(mode), "Data pin " + mode.data_pin + ", enable pin " +
                                                  mode.enable_pin + ", pad " + mode.pad + "."};
  model.has_ramp    = true;
  model.ramp.r_load = 50.0;

  std::vector<std::string> notes;
  bool first = true;
  for (const auto& corner : characterise::characterised_corners()) {
    std::string path = paths.build + "/char/" + corner.name + "/" + mode.model + ".json";
    json data        = json::parse(characterise::read_text(path));
    int c            = corner.column;

    for (const char* name : table_names) {
      const json& table = data.at("tables").at(name);
      auto voltage      = table.at("voltage").get<std::vector<double>>();
      auto current      = table.at("current").get<std::vector<double>>();
      ibis::IvTable& iv = table_of(model, name);
      if (first) {
        iv.voltage = voltage;
        iv.current.assign(voltage.size(), ibis::na_triple());
      } else if (voltage != iv.voltage) {
        throw std::runtime_error(path + ": the " + std::string(name) +
                                 " grid differs from the other corners'");
      }
      for (size_t k = 0; k < voltage.size(); ++k) iv.current[k][c] = current[k];
    }
    model.c_comp[c]            = data.at("c_comp").at("value").get<double>();
    model.temperature_range[c] = corner.temperature;
    model.voltage_range[c]     = corner.vddio;
    model.ramp.dv_rise[c]      = data.at("edges").at("rise").at("dv").get<double>();
    model.ramp.dt_rise[c]      = data.at("edges").at("rise").at("dt").get<double>();
    model.ramp.dv_fall[c]      = data.at("edges").at("fall").at("dv").get<double>();
    model.ramp.dt_fall[c]      = data.at("edges").at("fall").at("dt").get<double>();
    if (!mode.input_pin.empty()) {
      const json& thresholds = data.at("thresholds");
      model.vinl[c]          = thresholds.at("vinl").get<double>();
      model.vinh[c]          = thresholds.at("vinh").get<double>();
    }
    first = false;
  }

  if (!mode.input_pin.empty())
    notes.push_back("Vinl and Vinh are the PAD levels at which " + mode.input_pin +
                    " crossed half of VCCD in DC sweeps with the driver off, down from VDDIO "
                    "(Vinl) and up from 0 V (Vinh) in steps of 10 mV or less, at the vector "
                    "below; no noise margin is added.");

  // the bin substitution's measured effect, when it was measured
  std::string effect_path = paths.build + "/char/tt/" + mode.model + ".substitution.json";
  if (std::filesystem::exists(effect_path)) {
    json effect = json::parse(characterise::read_text(effect_path));
    notes.push_back(
        "The input path's ESD nfet (w = 5.4 um, below its model's smallest bin) and the "
        "nfet_05v0_nvt devices the ss models reject at w = 1.0 um are simulated at the "
        "nearest accepted width with a fractional m that keeps W*m. With the ESD nfet "
        "removed and the others as written instead, the tt pull tables move by at most " +
        short_number(effect.at("pulldown").at("largest_difference").get<double>()) +
        " A (pulldown) and " +
        short_number(effect.at("pullup").at("largest_difference").get<double>()) +
        " A (pullup).");
  }
  notes.insert(notes.begin(),
               {"Tables from ngspice runs of the kit netlist sky130_fd_io__top_gpiov2 by "
                "gadrive. Columns: typ tt 1.80/3.30 V 25 C, min ss 1.60/3.00 V 125 C, max ff "
                "1.95/3.60 V -40 C.",
                "The pull tables are the driven currents less the driver-off current. The GND "
                "clamp table is the driver-off current up to VDDIO, held at its VDDIO value "
                "above; the POWER clamp table is the driver-off current above VDDIO less that "
                "value.",
                "Linear interpolation of every I-V table is within 1% or 2 uA of the simulated "
                "current at each interval's mid-point. [Ramp] is the 20 to 80% edge into 50 ohm "
                "to GND (rising) and to VDDIO (falling).",
                "OUT is driven by an ideal source whose edges are linear over 100 ps, and time 0 "
                "of every V-t table and of every crossing figure is OUT's VCCD/2 crossing. The "
                "pad's delay follows OUT's edge, so with a faster or a slower OUT edge the pad no "
                "longer matches the tables, and the crossing bound is missed.",
                "Every crossing figure is for one edge that starts from the pad's settled DC "
                "levels. An edge that starts before the previous one has settled comes earlier at "
                "the pad than the V-t tables give, and on 50 ohm to VDDIO/2 such edges miss the "
                "crossing bound."});

  // the staged driver: scheduled segment models and every fixture waveform
  json staged_report = {{"generator", "gadrive write"}};
  std::vector<ibis::Model> scheduled = staged_models(paths, mode, model, staged_report);
  // [Ramp] beside the written 50-ohm waveforms' own 20 to 80% times
  for (const auto& corner : characterise::characterised_corners()) {
    const int c = corner.column;
    for (const auto& [edge, waves, dt] :
         {std::tuple<const char*, const std::vector<ibis::Waveform>*, double>{
              "rise", &model.rising, model.ramp.dt_rise[c]},
          {"fall", &model.falling, model.ramp.dt_fall[c]}}) {
      const ibis::Waveform& wave = (*waves)[std::string(edge) == "rise" ? 0 : 1];
      std::vector<double> level;
      for (const auto& row : wave.voltage) level.push_back(row[c]);
      // The table's own first and last rows, the only levels a simulator
      // reading it has. [Ramp] takes the fixture's DC levels instead, so the
      // two differ by as much as the window's end lies off its DC level.
      characterise::RampMeasure measure =
          characterise::ramp_of(wave.time, level, 0.0, level.front(), level.back());
      staged_report["ramp_against_waveform"][corner.name][edge] = {
          {"ramp_dt", dt}, {"waveform_dt", measure.dt}, {"waveform_t20", measure.t20},
          {"waveform_t80", measure.t80}};
    }
  }
  characterise::write_json_atomic(paths.build + "/ibis/staged.json", staged_report);
  notes.push_back(
      "The driver turns on in segments. " + model.name + " carries [Driver Schedule], and each "
      "scheduled model is one segment with its own pull tables, C_comp of zero, no clamp tables "
      "and V-t tables of the segment alone into its fixtures. The staged model needs a simulator "
      "that reads [Driver Schedule]; a simulator that does not uses " + model.name +
      "'s own whole-pad tables and waveforms, a single-stage model.");

  ibis::File file;
  file.file_name    = "gpiov2.ibs";
  file.file_rev     = "0.1";
  file.source       = "gadrive: ngspice 45 runs of the sky130A kit netlist";
  file.notes        = notes;
  file.component    = "sky130_fd_io__top_gpiov2";
  file.manufacturer = "SkyWater sky130A open PDK";
  file.pins         = {{"PAD", "PAD", "gpiov2_pad"}};
  file.selectors    = {{"gpiov2_pad", {{model.name, short_vector(mode)}}}};
  file.models       = {model};
  file.models.insert(file.models.end(), scheduled.begin(), scheduled.end());

  std::string path = ibis_path(paths);
  write_text(path, ibis::write_ibis(file));
  std::cout << "gadrive write: " << path << "\n";
  return 0;
}

// ---------------------------------------------------------------------------
// release: only models and columns whose playback passed
// ---------------------------------------------------------------------------
int run_release(const Arguments& arguments) {
  arguments.allow({"build", "kit", "mode", "spice"});
  Paths paths    = paths_of(arguments);
  ibis::File file = ibis::read_ibis(ibis_path(paths));

  // a scheduled model goes with the model whose [Driver Schedule] names it
  std::map<std::string, std::string> owner_of;
  for (const auto& model : file.models)
    for (const auto& row : model.driver_schedule) owner_of[row.model] = model.name;

  // a corner passes when both its DC playback and its edges passed
  auto passed_at = [&](const std::string& model, const std::string& corner) {
    bool passed = true;
    for (const char* bench : {"playback", "edges"}) {
      std::string path = paths.build + "/" + bench + "/" + corner + "/" + model + ".json";
      passed = passed && std::filesystem::exists(path) &&
               json::parse(characterise::read_text(path)).value("passed", false);
    }
    return passed;
  };

  std::vector<ibis::Model> kept;
  std::vector<std::string> left_out;
  std::map<std::string, std::vector<std::string>> kept_corners;
  std::vector<LeftOut> groups;
  for (auto model : file.models) {
    bool typ_passed = false;
    const std::string judged = owner_of.count(model.name) ? owner_of[model.name] : model.name;
    std::vector<std::string> failed;
    for (const auto& corner : characterise::corners()) {
      bool passed = passed_at(judged, corner.name);
      if (passed) {
        typ_passed = typ_passed || corner.column == ibis::typ;
        kept_corners[model.name].push_back(corner.name);
        continue;
      }
      left_out.push_back(model.name + " " + corner.name);
      failed.push_back(corner.name);
      int c = corner.column;
      for (const char* name : table_names)
        for (auto& row : table_of(model, name).current) row[c] = NAN;
      model.c_comp[c] = model.ramp.dv_rise[c] = model.ramp.dt_rise[c] = NAN;
      model.ramp.dv_fall[c] = model.ramp.dt_fall[c] = NAN;
      for (auto* waveforms : {&model.rising, &model.falling})
        for (auto& waveform : *waveforms) {
          for (auto& row : waveform.voltage) row[c] = NAN;
          waveform.v_fixture[c] = NAN;
        }

      // NA in min or max stands for the typical value in the ranges and in
      // [Model Spec], so the corner's supply and temperature go as well
      model.temperature_range[c] = model.voltage_range[c] = NAN;
      model.vinl[c] = model.vinh[c] = NAN;
    }
    if (!typ_passed) continue;
    kept.push_back(model);

    // group with the models that leave out the same corners
    if (failed.empty()) continue;
    auto same = std::find_if(groups.begin(), groups.end(),
                             [&](const LeftOut& group) { return group.corners == failed; });
    if (same == groups.end())
      groups.push_back({{model.name}, failed});
    else
      same->models.push_back(model.name);
  }

  for (auto& selector : file.selectors) {
    std::vector<ibis::SelectorEntry> entries;
    for (const auto& entry : selector.entries)
      for (const auto& model : kept)
        if (model.name == entry.model) entries.push_back(entry);
    selector.entries = entries;
  }
  file.models = kept;
  if (kept.empty()) throw std::runtime_error("no model passed playback at the typical corner");

  // notes: left-out corners, the staged models' bounds, then the
  // single-stage reading of each staged model
  if (!groups.empty()) file.notes.push_back(left_out_note(groups));
  std::vector<ibis::Load> loads;
  for (const auto& model : kept) {
    if (model.driver_schedule.empty()) continue;
    if (loads.empty()) {
      loads = ibis::read_loads(characterise::source_directory() + "/decks/loads_io_strong.txt");
      file.notes.push_back(staged_bound_note());
    }
    for (const auto& note : single_stage_notes(paths, model, kept_corners[model.name], loads))
      file.notes.push_back(note);
  }

  std::string path = paths.build + "/release/gpiov2.ibs";
  write_text(path, ibis::write_ibis(file));
  std::cout << "gadrive release: " << path << ", " << kept.size() << " model(s)";
  for (const auto& miss : left_out) std::cout << "; left out " << miss;
  std::cout << "\n";
  return 0;
}

// ---------------------------------------------------------------------------
// ibis-json
// ---------------------------------------------------------------------------
int run_ibis_json(const Arguments& arguments) {
  arguments.allow({});
  if (arguments.positional().size() != 1) throw std::runtime_error("usage: gadrive ibis-json FILE");
  std::cout << ibis::to_json(ibis::read_ibis(arguments.positional()[0])).dump(1) << "\n";
  return 0;
}

}  // namespace gadrive::cli
